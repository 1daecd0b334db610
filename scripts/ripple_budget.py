"""Supply-ripple budget: each element's share of the differential ripple at 1 and 20 MHz.

signoff runs this as a command bench (benches/budget/budget.toml) on the schematic netlist at
tt without mismatch. A bench-level copy of the netlist gets one handle per element: a DC source
in series with each MOS group's gate, a series resistor at one end of each resistor chain and a
capacitor across each capacitor array. One AC run per element, with that handle raised by a
small offset, gives the supply-to-differential-output gain that the offset makes. Times the
kit's sigma for the element, summed in quadrature, that is the mismatch ripple.
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCIES = (1e6, 20e6)
# ngspice gives one point for "ac lin 2", so the sweep takes 1 MHz steps and the two ends are kept
POINTS = 20
VOS_V = 0.5e-3
FRACTION = 1e-3
SAMPLES = 30
TRIALS = 20000
# sigma of a resistor geometry from this many independent copies in one mismatch run
COPIES = 400
# a device's beta offset counts as a gate offset of sigma_beta * Id/gm, with Id/gm at most this
# (a switch in triode has almost no gm, and its on-resistance moves with beta as with Vov)
MAX_ID_OVER_GM = 0.3
# under this drain current a device counts as idle
OFF_ID_A = 1e-9

# where each cell sits in the bench, and the class of each instance name
PLACES = {
    "xcore.xbias": "pps_bias", "xcore.xs1": "pps_stage_5m", "xcore.xs2": "pps_stage_8m5",
    "xcore.xs3": "pps_stage_16m", "xcore.xs4": "pps_stage_30m", "xcore.xsum": "pps_sum",
    "xcore.xmux": "pps_testmux", "xload": "pps_load",
}
BLOCKS = {"xcore.xbias": "bias", "xcore.xs1": "stage 1", "xcore.xs2": "stage 2", "xcore.xs3": "stage 3",
          "xcore.xs4": "stage 4", "xcore.xsum": "sum", "xcore.xmux": "test mux", "xload": "load"}
STAGE_CLASSES = [
    (r"XRC_", "coupling R"), (r"XCC_", "coupling C"), (r"XC[LH]_", "C_H"), (r"XMD_", "diode loads"),
    (r"XMB(_|R)", "bleeders"), (r"XM[ALH]_", "signal devices"), (r"XMT|XMBC", "tails"),
]
SUM_CLASSES = [
    (r"XRI", "coupling R"), (r"XCI", "coupling C"), (r"XRL|XSL", "sum loads"), (r"XM[PN][IQ]", "signal devices"),
    (r"XMT|XMD", "tails"),
]
BIAS_CLASSES = [(r"XV1|XRV|XSWV|XCV|XL[89]", "vcm"), (r"", "bias tree")]


class BudgetError(Exception):
    pass


def element_class(place, name):
    block = BLOCKS[place]
    table = {"bias": BIAS_CLASSES, "sum": SUM_CLASSES}.get(block, STAGE_CLASSES if block.startswith("stage") else [])
    for pattern, label in table:
        if re.match(pattern, name, re.I):
            return label
    return block


# netlist

def read_subcircuits(path):
    """Each subcircuit's ports and device lines, continuation lines joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current:
            cells[current]["lines"].append(line)
    return lines, cells


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise BudgetError(f"cannot read the value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2).lower()]


def devices(cell, params):
    """(name, kind, nets, values) of each kit device in a cell; braces resolved from .param lines."""
    found = []
    for line in cell["lines"]:
        words = line.split()
        if words[0].lower().startswith(".param"):
            params.update({k: v for k, v in parameters(words[1:]).items()})
            continue
        if not words[0].upper().startswith("X"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1]
        values = {}
        for key, value in parameters(words[1:]).items():
            value = value.strip("{}'")
            values[key] = si(params[value]) if value in params else si(value)
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append((words[0], "mos", plain[:4], dict(values, model=model)))
        elif model in ("rhigh", "rppd"):
            found.append((words[0], "res", plain[:3], dict(values, model=model)))
        elif model == "cap_cmim":
            found.append((words[0], "cap", plain[:2], values))
    return found


def group_elements(place, cell, params):
    """Elements of one cell: parallel MOS halves, series resistor chains, parallel capacitor units."""
    found = devices(cell, dict(params))
    count = {}
    for line in cell["lines"]:
        for net in [w for w in line.split()[1:] if "=" not in w][:-1]:
            count[net] = count.get(net, 0) + 1
    elements = []

    mos = {}
    for name, kind, nets, values in found:
        if kind == "mos":
            key = (tuple(nets), values["model"], values["w"], values["l"], values.get("ng", 1))
            mos.setdefault(key, []).append(name)
    for (nets, model, w, l, ng), names in mos.items():
        elements.append({"place": place, "kind": "mos", "names": names, "nets": list(nets), "model": model,
                         "w": w, "l": l, "class": element_class(place, names[0])})

    caps = {}
    for name, kind, nets, values in found:
        if kind == "cap":
            caps.setdefault(tuple(nets), []).append((name, values["w"] * values["l"]))
    for nets, units in caps.items():
        elements.append({"place": place, "kind": "cap", "names": [n for n, _ in units], "nets": list(nets),
                         "area_um2": sum(a for _, a in units) * 1e12,
                         "class": element_class(place, units[0][0])})

    # a node inside a chain joins exactly two resistors of one model and nothing else
    resistors = [(name, nets, values) for name, kind, nets, values in found if kind == "res"]
    ends = {}
    for name, nets, values in resistors:
        for net in nets[:2]:
            ends.setdefault(net, []).append(name)
    parent = {name: name for name, _, _ in resistors}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name
    ports = set(cell["ports"])
    for net, names in ends.items():
        if len(names) == 2 and count.get(net) == 2 and net not in ports:
            parent[root(names[0])] = root(names[1])
    chains = {}
    for name, nets, values in resistors:
        chains.setdefault(root(name), []).append((name, nets, values))
    for members in chains.values():
        inside = {net for net, names in ends.items()
                  if len(names) == 2 and count.get(net) == 2 and net not in ports and
                  all(n in [m[0] for m in members] for n in names)}
        outer = [(name, index, nets[index]) for name, nets, _ in members for index in (0, 1)
                 if nets[index] not in inside]
        if len(outer) != 2:
            raise BudgetError(f"{place}: resistor chain {[m[0] for m in members]} has {len(outer)} ends")
        elements.append({"place": place, "kind": "res", "names": [m[0] for m in members],
                         "segments": [(m[2]["model"], m[2]["w"], m[2]["l"]) for m in members],
                         "end": outer[0], "class": element_class(place, members[0][0])})
    return elements


# handles in the bench-level copy

def handle_netlist(lines, cells, elements):
    """The netlist with one handle per element, and the alter line that raises each handle."""
    by_cell = {}
    for index, element in enumerate(elements):
        element["index"] = index
        by_cell.setdefault(PLACES[element["place"]], []).append(element)
    renames, extra = {}, {}
    for cell, members in by_cell.items():
        for element in members:
            k = element["index"]
            if element["kind"] == "mos":
                gate = element["nets"][1]
                for name in element["names"]:
                    renames[(cell, name)] = (2, f"{gate}__os{k}")
                extra.setdefault(cell, []).append(f"Vos{k} {gate}__os{k} {gate} dc 0")
            elif element["kind"] == "res":
                name, position, net = element["end"]
                renames[(cell, name)] = (position + 1, f"{net}__rd{k}")
                extra.setdefault(cell, []).append(f"Rdl{k} {net}__rd{k} {net} {rest_value(element)}")
            else:
                plus, minus = element["nets"]
                extra.setdefault(cell, []).append(f"Cdl{k} {plus} {minus} {rest_value(element)}")
    out, current = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        if words and words[0].lower().startswith(".ends") and current in extra:
            out.extend(extra[current])
        if current and words and (current, words[0]) in renames:
            position, net = renames[(current, words[0])]
            words[position] = net
            line = " ".join(words)
        out.append(line)
        if words and words[0].lower().startswith(".ends"):
            current = None
    return out


def handle_path(element):
    k = element["index"]
    prefix = {"mos": "v", "res": "r", "cap": "c"}[element["kind"]]
    name = {"mos": f"vos{k}", "res": f"rdl{k}", "cap": f"cdl{k}"}[element["kind"]]
    parameter = {"mos": "dc", "res": "resistance", "cap": "capacitance"}[element["kind"]]
    return f"@{prefix}.{element['place']}.{name}[{parameter}]"


def device_path(element):
    name = element["names"][0].lower()
    return f"@n.{element['place']}.{name}.n{element['model']}"


# kit sigmas

def mismatch_header(text):
    """The header with the kit's mismatch sections in place of the nominal ones."""
    swapped = re.sub(r"(\.lib\s+\S+cornerRES\.lib\s+)(\w+)", r"\1\2_mismatch", text)
    if swapped == text:
        raise BudgetError("the header names no cornerRES.lib section")
    return swapped


def resistor_sigmas(work, header, geometries):
    """Each geometry's resistance and the relative sigma of one instance, from COPIES copies."""
    result = {}
    with open(header) as handle:
        nominal = handle.read()
    for label, text in (("nominal", nominal), ("mismatch", mismatch_header(nominal))):
        deck = [f"* resistor sigmas, {label}", text, "Vr top 0 dc 1"]
        for g, (model, w, l) in enumerate(geometries):
            copies = 1 if label == "nominal" else COPIES
            for c in range(copies):
                deck.append(f"Vm{g}_{c} top t{g}_{c} dc 0")
                deck.append(f"XR{g}_{c} t{g}_{c} 0 0 {model} w={w:.6g} l={l:.6g}")
        deck += [".control", "set num_threads=1", "op"]
        for g in range(len(geometries)):
            copies = 1 if label == "nominal" else COPIES
            deck.append(f"let i{g} = vector({copies})")
            for c in range(copies):
                deck.append(f"let i{g}[{c}] = i(vm{g}_{c})")
            deck.append(f"let r{g} = 1/i{g}")
            deck.append(f"let m{g} = mean(r{g})")
            deck.append(f"let s{g} = sqrt(mean((r{g}-m{g})^2))")
            deck.append(f"echo sigma {g} $&m{g} $&s{g}")
        deck += [".endc", ".end"]
        output = simulate(work, f"sigma_{label}", "\n".join(deck))
        values = re.findall(r"^sigma \d+ (\S+) (\S+)", output, re.M)
        if len(values) != len(geometries):
            raise BudgetError(f"sigma_{label}: read {len(values)} of {len(geometries)} geometries")
        for geometry, (mean, spread) in zip(geometries, values):
            result.setdefault(geometry, {})[label] = (float(mean), float(spread))
    return {g: {"ohm": v["nominal"][0], "sigma": v["mismatch"][1] / v["mismatch"][0]} for g, v in result.items()}


def mos_constants():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    with open(path) as handle:
        text = handle.read()
    constants = {}
    for polarity in ("nmos", "pmos"):
        for item in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"sg13g2_lv_{polarity}_{item}_mm\s*=\s*(\S+)", text)
            if not match:
                raise BudgetError(f"{path}: no {item} mismatch for {polarity}")
            constants[(polarity, item)] = float(match.group(1))
    return constants


def cap_sigma_um():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"\.subckt cap_cmim.*?cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)", text, re.S)
    if not match:
        raise BudgetError(f"{path}: no cap_cmim mismatch")
    return float(match.group(1))


# runs

def simulate(work, name, text):
    work = os.path.abspath(work)
    deck = os.path.join(work, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(output)
    problem = re.search(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted).*$", output)
    if result.returncode != 0 or problem:
        raise BudgetError(f"{name}: simulation failed: {problem.group(0) if problem else result.returncode}")
    return output


BENCH = """\
* ripple budget: the ripple bench's circuit with one handle per element
.include {header}
.include {netlist}
.include {root}/benches/tb_drive.inc
.include {root}/cells/pawphase_core.sp
Vdd0 vdd 0 dc {{vdd}} ac 0
Vrx vdd_rx 0 dc {{vdd}}
xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=0 aci=1 acd=1 acm=0
.param narrow={narrow}
Enarrow narrow_reg 0 vdd 0 {{narrow}}
Rnarrow narrow_reg narrow 1k
xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg
* more iterations before gmin and source stepping: each step solves its operating point anew
.options itl1=400
"""


def step_size(element):
    """The offset of one step: volts at a gate, ohms in series or farads across."""
    if element["kind"] == "mos":
        return VOS_V
    if element["kind"] == "res":
        return FRACTION * element["ohm"]
    return FRACTION * element["farad"]


def rest_value(element):
    # A resistor or capacitor handle rests at two steps, so that it moves one step either way
    # and never near zero, where one narrow-mode run lost its operating point.
    return "0" if element["kind"] == "mos" else f"{2 * step_size(element):.6g}"


def sensitivity_deck(header, netlist, narrow, elements, output, desired):
    """Each element one step up and one step down, after a run with every handle at rest."""
    lines = [BENCH.format(header=header, netlist=netlist, root=ROOT, narrow=narrow), ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save outp outn ip_i in_i", "op"]
    for element in elements:
        if element["kind"] == "mos":
            path, k = device_path(element), element["index"]
            lines += [f"let gm{k} = {path}[gm]", f"let id{k} = {path}[ids]", f"echo opp {k} $&gm{k} $&id{k}"]
    start, stop = FREQUENCIES
    sweep = f"ac lin {POINTS} {start:g} {stop:g}"
    if desired:
        lines += [sweep, "let dr = real(v(outp) - v(outn))", "let di = imag(v(outp) - v(outn))",
                  "let gr = real(v(ip_i) - v(in_i))", "let gi = imag(v(ip_i) - v(in_i))",
                  "wrdata desired.dat dr di gr gi", "destroy all"]
    lines += ["alter @v.xdrv.vpi[acmag] = 0", "alter @v.xdrv.vni[acmag] = 0",
              "alter @v.xdrv.vpqd[acmag] = 0", "alter @v.xdrv.vnqd[acmag] = 0", "alter @vdd0[acmag] = 1",
              "set appendwrite"]
    record = [sweep, "let dr = real(v(outp) - v(outn))", "let di = imag(v(outp) - v(outn))",
              f"wrdata {output} dr di", "destroy all"]
    lines += record
    for element in elements:
        step = step_size(element)
        if element["kind"] == "mos":
            up, down = f"{step:.6g}", f"{-step:.6g}"
        else:
            up, down = f"{3 * step:.6g}", f"{step:.6g}"
        for value in (up, down):
            lines += [f"alter {handle_path(element)} = {value}"] + record
        lines.append(f"alter {handle_path(element)} = {rest_value(element)}")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def operating_points(work, header, netlist, narrow, elements):
    """gm and Id of one device of each MOS group, from an operating point alone."""
    lines = [BENCH.format(header=header, netlist=netlist, root=ROOT, narrow=narrow), ".control",
             "set num_threads=1", "op"]
    for element in elements:
        if element["kind"] == "mos":
            path, k = device_path(element), element["index"]
            lines += [f"let gm{k} = {path}[gm]", f"let id{k} = {path}[ids]", f"let gds{k} = {path}[gds]",
                      f"echo opp {k} $&gm{k} $&id{k} $&gds{k}"]
    lines += [".endc", ".end"]
    output = simulate(work, "operating_point", "\n".join(lines))
    found = {int(m.group(1)): (float(m.group(2)), float(m.group(3)), float(m.group(4)))
             for m in re.finditer(r"^opp (\d+) (\S+) (\S+) (\S+)", output, re.M)}
    for element in elements:
        if element["kind"] == "mos" and element["index"] not in found:
            raise BudgetError(f"no operating point printed for {element['names'][0]} in {element['place']}")
    return found


def responses(work, header, netlist, narrow, elements, name, desired=False):
    """Rest, then each element's up and down responses, complex, at the two frequencies."""
    output = simulate(work, name, sensitivity_deck(header, netlist, narrow, elements, f"{name}.dat", desired))
    table = read_table(os.path.join(work, f"{name}.dat"), 3, POINTS * (2 * len(elements) + 1))
    values = (table[:, 1] + 1j * table[:, 2]).reshape(2 * len(elements) + 1, POINTS)[:, [0, -1]]
    return output, values[0], values[1::2], values[2::2]


def linear(up, rest, down):
    """The step up and the step down move the output alike, within 10%."""
    rise, fall = up - rest, rest - down
    return np.abs(rise - fall) <= 0.1 * np.maximum(np.abs(rise), np.abs(fall))


def read_table(path, columns, rows):
    data = np.loadtxt(path, comments=None, skiprows=0, dtype=str)
    data = data[[not row[0].startswith("frequency") for row in data]].astype(float)
    if data.shape != (rows, columns):
        raise BudgetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {rows} of {columns} expected")
    return data


# budget

def mos_sigma_v(element, constants, op):
    polarity = "nmos" if element["model"].endswith("nmos") else "pmos"
    n = len(element["names"])
    area = element["w"] * element["l"] * 1e12
    sigma_vt = constants[(polarity, "delvto")] / math.sqrt(area)
    sigma_beta = math.sqrt((constants[(polarity, "factuo")] / math.sqrt(area)) ** 2 +
                           (constants[(polarity, "dw")] / element["w"]) ** 2 +
                           (constants[(polarity, "dl")] / element["l"]) ** 2)
    gm, ids = op
    id_over_gm = MAX_ID_OVER_GM if gm <= 0 else min(abs(ids) / gm, MAX_ID_OVER_GM)
    return math.sqrt(sigma_vt ** 2 + (sigma_beta * id_over_gm) ** 2) / math.sqrt(n)


def worst_of(terms, rng):
    """Median over TRIALS of the largest |sum| of SAMPLES draws of sum(term * N(0,1))."""
    draws = rng.standard_normal((TRIALS, SAMPLES, len(terms)))
    values = np.abs(draws @ terms)
    return float(np.median(values.max(axis=1)))


def budget(elements, slopes, desired, rng):
    rows = [dict(element, term=slope * element["sigma"]) for element, slope in zip(elements, slopes)]
    classes = {}
    for row in rows:
        key = (BLOCKS[row["place"]], row["class"])
        classes.setdefault(key, []).append(row["term"])
    summary = {"classes": {}, "frequencies": FREQUENCIES}
    total = np.array([row["term"] for row in rows])
    for f, frequency in enumerate(FREQUENCIES):
        rms_all = math.sqrt(float(np.sum(np.abs(total[:, f]) ** 2)))
        summary.setdefault("rms_db", []).append(20 * math.log10(desired[f] / rms_all))
        summary.setdefault("worst30_db", []).append(20 * math.log10(desired[f] / worst_of(total[:, f], rng)))
        summary.setdefault("rms", []).append(rms_all)
    for key, terms in classes.items():
        terms = np.array(terms)
        summary["classes"][key] = [math.sqrt(float(np.sum(np.abs(terms[:, f]) ** 2))) for f in range(len(FREQUENCIES))]
    summary["desired"] = list(desired)
    summary["rows"] = rows
    return summary


def write_report(path, summary, narrow):
    lines = [f"# ripple budget, {'narrow' if narrow else 'wide'} mode, tt, schematic",
             "block\tclass\t" + "\t".join(f"rej_{f / 1e6:g}mhz_db\tshare_{f / 1e6:g}mhz_pct" for f in FREQUENCIES)]
    ordered = sorted(summary["classes"].items(), key=lambda item: -item[1][0])
    for (block, label), values in ordered:
        cells = []
        for f, value in enumerate(values):
            cells.append(f"{20 * math.log10(summary['desired'][f] / value) if value > 0 else float('inf'):.2f}")
            cells.append(f"{100 * (value / summary['rms'][f]) ** 2:.1f}")
        lines.append(f"{block}\t{label}\t" + "\t".join(cells))
    lines.append("")
    lines.append("# largest single elements")
    for f, frequency in enumerate(FREQUENCIES):
        top = sorted(summary["rows"], key=lambda row: -abs(row["term"][f]))[:8]
        for row in top:
            rejection = 20 * math.log10(summary["desired"][f] / abs(row["term"][f]))
            lines.append(f"{frequency / 1e6:g} MHz\t{BLOCKS[row['place']]}\t{row['names'][0]}\t{row['class']}\t"
                         f"sigma {row['sigma']:.4g}\t{rejection:.2f} dB")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    # every element, for a closer look at one block
    with open(os.path.join(os.path.dirname(path), "elements.tsv"), "w") as handle:
        handle.write("block\telement\tclass\tsigma\t" +
                     "\t".join(f"rej_{f / 1e6:g}mhz_db\tphase_{f / 1e6:g}mhz_deg" for f in FREQUENCIES) + "\n")
        for row in summary["rows"]:
            cells = []
            for f in range(len(FREQUENCIES)):
                term = row["term"][f]
                cells.append(f"{20 * math.log10(summary['desired'][f] / abs(term)) if abs(term) > 0 else 300:.2f}")
                cells.append(f"{math.degrees(np.angle(term)):.1f}")
            handle.write(f"{BLOCKS[row['place']]}\t{'+'.join(row['names'])}\t{row['class']}\t{row['sigma']:.4g}\t" +
                         "\t".join(cells) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="seed of the worst-of-30 estimate")
    parser.parse_args(arguments)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"ripple_budget: {name} is not set; signoff runs this bench", file=sys.stderr)
            return 1
    work = os.environ["SIGNOFF_DIR"]
    narrow = int(float(os.environ.get("SIGNOFF_NARROW", "0")))
    try:
        lines, cells = read_subcircuits(os.environ["SIGNOFF_NETLIST"])
        elements = []
        for place, cell in PLACES.items():
            if cell not in cells:
                raise BudgetError(f"the netlist has no {cell}")
            elements += group_elements(place, cells[cell], {})
        if not elements:
            raise BudgetError("no elements found")

        geometries = sorted({segment for e in elements if e["kind"] == "res" for segment in e["segments"]})
        resistors = resistor_sigmas(work, os.environ["SIGNOFF_HEADER"], geometries)
        constants = mos_constants()
        cap_sigma = cap_sigma_um()
        for element in elements:
            if element["kind"] == "res":
                ohms = [resistors[s]["ohm"] for s in element["segments"]]
                element["ohm"] = sum(ohms)
                element["sigma"] = math.sqrt(sum((resistors[s]["sigma"] * r) ** 2
                                                 for s, r in zip(element["segments"], ohms))) / element["ohm"]
                element["step"] = FRACTION
            elif element["kind"] == "cap":
                element["farad"] = element["area_um2"] * 1.5e-15
                element["sigma"] = cap_sigma / math.sqrt(element["area_um2"])
                element["step"] = FRACTION

        netlist = os.path.join(work, "handles.spice")
        with open(netlist, "w") as handle:
            handle.write("\n".join(handle_netlist(lines, cells, elements)) + "\n")
        header = os.environ["SIGNOFF_HEADER"]
        operating = operating_points(work, header, netlist, narrow, elements)
        # A device that carries no current in operation (the start-up branch, the open test
        # switches, the mode inverter) has no current that its mismatch could move, and a step
        # at its gate only tests the operating point's convergence.
        off = [e for e in elements if e["kind"] == "mos" and abs(operating[e["index"]][1]) < OFF_ID_A]
        elements = [e for e in elements if e not in off]
        for element in elements:
            if element["kind"] == "mos":
                element["sigma"] = mos_sigma_v(element, constants, operating[element["index"]][:2])
                element["step"] = VOS_V
        output, rest, up, down = responses(work, header, netlist, narrow, elements, "sensitivity", desired=True)
        slopes = (up - down) / (2 * np.array([[e["step"]] for e in elements]))
        total = np.sqrt(np.sum(np.abs(slopes * np.array([[e["sigma"]] for e in elements])) ** 2, axis=0))

        # An operating point that lands elsewhere in one run shows as a step that is not linear.
        # Such elements are run again in a deck of their own, up to twice. A step whose error is
        # under 3% of the total in quadrature does not move the total, and passes.
        def failing(indices, rest, up, down):
            bad = []
            for row, k in enumerate(indices):
                error = np.abs((up[row] - rest) - (rest - down[row])) / (2 * elements[k]["step"]) * elements[k]["sigma"]
                if not np.all(linear(up[row], rest, down[row]) | (error < 0.03 * total)):
                    bad.append(k)
            return bad
        retried = []
        pending = failing(range(len(elements)), rest, up, down)
        for attempt in (1, 2):
            if not pending:
                break
            retried += [elements[k]["names"][0] for k in pending]
            subset = [elements[k] for k in pending]
            _, again_rest, again_up, again_down = responses(work, header, netlist, narrow, subset, f"retry{attempt}")
            for row, k in enumerate(pending):
                slopes[k] = (again_up[row] - again_down[row]) / (2 * elements[k]["step"])
            pending = [pending[row] for row in failing(range(len(subset)), again_rest, again_up, again_down)]
        if pending:
            raise BudgetError("steps not linear after two reruns: " +
                              ", ".join(f"{BLOCKS[elements[k]['place']]} {elements[k]['names'][0]}" for k in pending))
        desired_table = read_table(os.path.join(work, "desired.dat"), 5, POINTS)[[0, -1]]
        desired = np.abs((desired_table[:, 1] + 1j * desired_table[:, 2]) / (desired_table[:, 3] + 1j * desired_table[:, 4]))
        complex_supply = rest
        summary = budget(elements, slopes, desired, np.random.default_rng(1))
    except (BudgetError, OSError, ValueError) as problem:
        print(f"ripple_budget: {problem}", file=sys.stderr)
        return 1

    write_report(os.path.join(work, "budget.tsv"), summary, narrow)
    print(f"elements = {len(elements)}")
    print(f"reruns = {len(retried)}")
    print(f"idle_devices = {len(off)}")
    for f, frequency in enumerate(FREQUENCIES):
        tag = f"{frequency / 1e6:g}mhz"
        base = abs(complex_supply[f])
        print(f"nomismatch_{tag}_db = {20 * math.log10(desired[f] / base) if base > 0 else 200:.3f}")
        print(f"rms_{tag}_db = {summary['rms_db'][f]:.3f}")
        print(f"worst30_{tag}_db = {summary['worst30_db'][f]:.3f}")
    for (block, label), values in sorted(summary["classes"].items()):
        name = re.sub(r"\W+", "_", f"{block}_{label}").strip("_").lower()
        for f, frequency in enumerate(FREQUENCIES):
            print(f"{name}_{frequency / 1e6:g}mhz_db = {20 * math.log10(summary['desired'][f] / values[f]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
