* quadrature drive of the filter inputs, as the mixer sees it through 1 kOhm a pin

* Tones: I = cos, Q = -seq*sin, so seq=1 is the desired sequence (Q leads I by 90 degrees)
* and seq=-1 the image. Each tone has differential amplitude amp. For AC, I is driven at aci,
* and Q at acd in the desired phase (+90) and at acm in the image phase (-90); a bench swaps
* the sequence by altering acd and acm between two sweeps.
.subckt tb_drive ip_i in_i ip_q in_q
+ seq=1 amp=0 f1=0 f2=0 f3=0 f4=0 aci=0 acd=0 acm=0 vdc=0.6

Bpi tpi 0 V = vdc + amp/2*((f1>0)*cos(2*pi*f1*time) + (f2>0)*cos(2*pi*f2*time) + (f3>0)*cos(2*pi*f3*time) + (f4>0)*cos(2*pi*f4*time))
Bni tni 0 V = vdc - amp/2*((f1>0)*cos(2*pi*f1*time) + (f2>0)*cos(2*pi*f2*time) + (f3>0)*cos(2*pi*f3*time) + (f4>0)*cos(2*pi*f4*time))
Bpq tpq 0 V = vdc - seq*amp/2*((f1>0)*sin(2*pi*f1*time) + (f2>0)*sin(2*pi*f2*time) + (f3>0)*sin(2*pi*f3*time) + (f4>0)*sin(2*pi*f4*time))
Bnq tnq 0 V = vdc + seq*amp/2*((f1>0)*sin(2*pi*f1*time) + (f2>0)*sin(2*pi*f2*time) + (f3>0)*sin(2*pi*f3*time) + (f4>0)*sin(2*pi*f4*time))

* small-signal sources
Vpi spi tpi dc 0 ac {aci/2} 0
Vni sni tni dc 0 ac {aci/2} 180
Vpqd mpq tpq dc 0 ac {acd/2} 90
Vpqm spq mpq dc 0 ac {acm/2} -90
Vnqd mnq tnq dc 0 ac {acd/2} 270
Vnqm snq mnq dc 0 ac {acm/2} 90

* mixer output impedance
Rpi spi ip_i 1k
Rni sni in_i 1k
Rpq spq ip_q 1k
Rnq snq in_q 1k
.ends tb_drive
