# ------------------------------------------------------------------
# budget.py
# Offset budget of the folded-cascode OTA
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from thrum import spice
from thrum.alive import DeadCircuit, check_alive

KIT_PREFIX    = "sky130_fd_pr__"
MODELS_GLOBAL = Path("sky130A/libs.tech/combined/continuous/models_global.spice")

OTA_CELL      = "thrum_ota"
BIAS_CELL     = "thrum_bias"
CMFB_CELL     = "thrum_cmfb"
HOLD_CELL     = "thrum_hold"
OTA_INSTANCE  = "xdut"
TOP_PLATES    = ("xp", "xn")

VCM           = 0.8
VCMI          = 0.5
IBIAS         = 20e-6

GROUPS = {
    "pair":  ("inp", "inn"),
    "sinks": ("fp", "fn"),
    "top":   ("tp", "tn"),
}

FET = re.compile(rf"^{KIT_PREFIX}([np]fet_\w+)$")
MIM = re.compile(rf"^{KIT_PREFIX}cap_mim_m3_[12]$")
MICROMETRES = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:u|um)?$")


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Folded-cascode offset
# ------------------------------------------------------------------

def offset(dvt_p, dvt_n=0.0, gm_ratio_n=0.0, vov_p=0.0, dbeta_p=0.0, dbeta_n=0.0,
           dvt_t=0.0, gm_ratio_t=0.0):
    return (dvt_p + dvt_n * gm_ratio_n + vov_p / 2 * (dbeta_p + dbeta_n)
            + dvt_t * gm_ratio_t)


# ------------------------------------------------------------------
# Kit mismatch coefficients
# ------------------------------------------------------------------

MISMATCH_LINE = re.compile(r"\bsw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([^\s;]+)", re.IGNORECASE)


def read_mismatch(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such model file")

    coefficients = {}
    for line in path.read_text().splitlines():
        match = MISMATCH_LINE.search(line)
        if match:
            device = match.group(1).lower()
            coefficients[device] = plain(match.group(2), f"sw_mm_vth0 of {device}")
    if not coefficients:
        raise BudgetError(f"{path}: no sw_mm_vth0 parameters")
    return coefficients


def mismatch_coefficients(pdk_root, devices=()):
    path = Path(pdk_root) / MODELS_GLOBAL
    coefficients = read_mismatch(path)
    for device in devices:
        coefficient(coefficients, device)
    return coefficients


def coefficient(coefficients, device):
    if device not in coefficients:
        raise BudgetError(f"the kit gives no sw_mm_vth0 for {device}")
    return coefficients[device]


# ------------------------------------------------------------------
# Devices of the OTA
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: tuple
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    mult: float = 1.0

    @property
    def area(self):
        return self.width * self.length * self.mult

    def vector(self, quantity, top=OTA_INSTANCE):
        return f"@m.{top}.{'.'.join(self.path)}.m{KIT_PREFIX}{self.model}[{quantity}]"


def micrometres(text, what):
    match = MICROMETRES.match(text)
    if not match:
        raise BudgetError(f"{what}: cannot read {text!r} as micrometres")
    value = float(match.group(1))

    # the kit scales by 1e-6, so a bare number under 0.01 was written in metres
    if value < 0.01:
        raise BudgetError(f"{what}: {text} is below 0.01 um")
    return value


def plain(text, what):
    try:
        return spice.to_float(text, what)
    except spice.SpiceError as error:
        raise BudgetError(str(error)) from None


def device(leaf):
    element = leaf.element
    if element.name.startswith("m"):
        raise BudgetError(f"{'.'.join(leaf.path)}: MOS cards are not read, the kit's "
                          "transistors are subcircuits")
    match = FET.match(element.cell)
    if not match:
        return None
    if len(leaf.nets) != 4:
        raise BudgetError(f"{'.'.join(leaf.path)}: {len(leaf.nets)} nets on a transistor")

    name = ".".join(leaf.path)
    params = element.params
    for key in ("w", "l"):
        if key not in params:
            raise BudgetError(f"{name}: no {key}")
    return Device(
        path=leaf.path,
        model=match.group(1),
        drain=leaf.nets[0], gate=leaf.nets[1], source=leaf.nets[2], bulk=leaf.nets[3],
        width=micrometres(params["w"], f"{name} w"),
        length=micrometres(params["l"], f"{name} l"),

        # The kit divides the threshold draw by sqrt(w l mult), so mult
        # counts in the area here as it does there.
        mult=plain(params.get("mult", "1"), f"{name} mult"),
    )


def classify(cells, top=OTA_CELL):
    groups = {group: {side: [] for side in sides} for group, sides in GROUPS.items()}

    for leaf in spice.flatten(cells, top):
        fet = device(leaf)
        if fet is None:
            continue
        ends = {fet.drain, fet.source}
        pmos = fet.model.startswith("pfet")

        # drain and source are told apart by net, since netlists swap them freely
        if pmos and fet.gate in GROUPS["pair"]:
            groups["pair"][fet.gate].append(fet)
        elif not pmos and "vss" in ends and fet.gate in ("vbn", "vcmfb"):
            side = (ends - {"vss"}) & set(GROUPS["sinks"])
            if side:
                groups["sinks"][side.pop()].append(fet)
        elif pmos and "vdd" in ends:
            side = (ends - {"vdd"}) & set(GROUPS["top"])
            if side:
                groups["top"][side.pop()].append(fet)

    empty = [f"{group} {side}" for group, sides in groups.items()
             for side, fets in sides.items() if not fets]
    if empty:
        raise BudgetError(f"{top}: no devices found for {', '.join(empty)}")
    return groups


# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Budget:
    sigma_mv: float
    shares_mv: dict
    beta: float
    gm_ratios: dict
    cs: float
    cin: float
    cp: float


def side_sigma(fets, coefficients):
    models = {fet.model for fet in fets}
    if len(models) != 1:
        raise BudgetError(f"one side mixes {', '.join(sorted(models))}")
    return coefficient(coefficients, models.pop()) / math.sqrt(sum(fet.area for fet in fets))


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise BudgetError(f"{what} is {value!r}, expected a positive number")
    return value


def predict(groups, gm, cin, cs, coefficients, cp=0.0):
    positive(cin, "input capacitance")
    positive(cs, "sampling capacitance")
    if not (math.isfinite(cp) and cp >= 0):
        raise BudgetError(f"other input capacitance is {cp!r}")
    beta = cs / (cs + cin + cp)

    def mean_gm(group):
        sides = [positive(gm[group][side], f"gm of {group} {side}") for side in groups[group]]
        return sum(sides) / len(sides)

    gm_pair = mean_gm("pair")
    shares, ratios = {}, {}
    for group, sides in groups.items():
        pair_sigma = math.sqrt(sum(side_sigma(fets, coefficients) ** 2 for fets in sides.values()))
        ratios[group] = mean_gm(group) / gm_pair
        shares[group] = pair_sigma * ratios[group] / beta * 1e3

    sigma = math.sqrt(sum(share ** 2 for share in shares.values()))
    return Budget(sigma, shares, beta, ratios, cs, cin, cp)


# ------------------------------------------------------------------
# Sampling capacitors
# ------------------------------------------------------------------

def sampling_capacitors(cells, hold=HOLD_CELL, plates=TOP_PLATES):
    capacitors = {plate: [] for plate in plates}
    for leaf in spice.flatten(cells, hold):
        if leaf.element.name.startswith("x") and MIM.match(leaf.element.cell):
            for plate in plates:
                if plate in leaf.nets:
                    capacitors[plate].append(leaf)

    empty = [plate for plate, leaves in capacitors.items() if not leaves]
    if empty:
        raise BudgetError(f"{hold}: no MIM capacitor on {', '.join(empty)}")
    return capacitors


def capacitance_on(cells, cell, nets):
    totals = {net: 0.0 for net in nets}
    for leaf in spice.flatten(cells, cell):
        element = leaf.element
        if not element.name.startswith("c"):
            continue
        text = element.values[0].split()[0] if element.values and element.values[0] else ""
        text = text[2:] if text.startswith("c=") else text
        try:
            value = spice.scaled(text, ".".join(leaf.path))
        except spice.SpiceError as error:
            raise BudgetError(str(error)) from None
        for net in nets:
            if net in leaf.nets:
                totals[net] += value
    return totals


def wiring_capacitance(cells):
    hold = capacitance_on(cells, HOLD_CELL, TOP_PLATES)
    ota = capacitance_on(cells, OTA_CELL, GROUPS["pair"])
    return sum(hold.values()) / len(hold) + sum(ota.values()) / len(ota)


# ------------------------------------------------------------------
# Operating point deck
# ------------------------------------------------------------------

def instance(name, cell, nets):
    return f"{name} {' '.join(nets)} {cell.name}"


def op_fixture(ota, bias, cmfb, vcm=VCM, vcmi=VCMI, ibias=IBIAS):
    for cell, wanted in ((ota, {"inp", "inn", "outp", "outn", "vcmfb", "vdd", "vss"}),
                         (bias, {"ibias", "en", "vbn_ref", "vdd", "vss"}),
                         (cmfb, {"outp", "outn", "vcmfb", "vcm", "vbn_ref", "run", "vdd", "vss"})):
        missing = wanted - set(cell.ports)
        if missing:
            raise BudgetError(f"{cell.name} has no port {', '.join(sorted(missing))}")

    # The flip-around hold is a level shift of vcm - vcmi from each output
    # back to the opposite input. The CMFB is held in its preset (run low,
    # track phases), which ties the outputs to vcm and vcmfb to vbn_ref.
    levels = {"run": "0", "p1": "{vdd}", "p1b": "0", "p2": "0", "p2b": "{vdd}"}
    sources = [f"v{port:<7s} {port:<6s} 0      {level}" for port, level in levels.items()
               if port in cmfb.ports]
    return [
        "vdd      vdd    0      {vdd}",
        "vss      vss    0      0",
        "ven      en     0      {vdd}",
        f"vvcm     vcm    0      {vcm:.6g}",
        f"ibias    vdd    ibias  {ibias:.6g}",
        "rbias    vdd    ibias  10meg",
        *sources,
        instance("xbias", bias, bias.ports),
        instance(OTA_INSTANCE, ota, ota.ports),
        instance("xcmfb", cmfb, cmfb.ports),
        f"vflipp   outp   inn    {vcm - vcmi:.6g}",
        f"vflipn   outn   inp    {vcm - vcmi:.6g}",
    ]


def capacitor_copies(capacitors):
    lines, vectors = [], {}
    for plate, leaves in capacitors.items():
        vectors[plate] = []
        for index, leaf in enumerate(leaves):
            name = f"xcs_{plate}_{index}"
            params = " ".join(f"{key}={value}" for key, value in leaf.element.params.items())
            lines.append(f"{name} cs_{plate}_{index} 0 {leaf.element.cell} {params}")
            lines.append(f"vcs_{plate}_{index} cs_{plate}_{index} 0 0")
            vectors[plate].append(f"@c.{name}.c1[capacitance]")
    return lines, vectors


def op_deck(title, header, netlist, fixture, groups, capacitor_lines, capacitor_vectors):
    prints = ["v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    for group, sides in groups.items():
        for fets in sides.values():
            for fet in fets:
                prints.append(fet.vector("gm"))
                if group == "pair":
                    prints.append(fet.vector("cgg"))
    for vectors in capacitor_vectors.values():
        prints += vectors

    lines = [
        f"* {title}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        "",
        *fixture,
        "",
        *capacitor_lines,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        *(f"print {vector}" for vector in prints),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), prints


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BudgetError(f"{', '.join(missing)} not set")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        settings[name] = os.environ.get(name, "unknown")
    return settings


def run_corner(settings, cp=0.0, timeout=600.0):
    header = Path(settings["SIGNOFF_HEADER"])
    netlist = Path(settings["SIGNOFF_NETLIST"])
    folder = Path(settings["SIGNOFF_DIR"])
    if not header.is_file():
        raise BudgetError(f"{header}: no such header")
    folder.mkdir(parents=True, exist_ok=True)

    cells = spice.read_netlist(netlist)
    for name in (OTA_CELL, BIAS_CELL, CMFB_CELL, HOLD_CELL):
        if name not in cells:
            raise BudgetError(f"{netlist}: no subcircuit {name}")
    groups = classify(cells)
    capacitors = sampling_capacitors(cells)
    models = {fet.model for sides in groups.values() for fets in sides.values() for fet in fets}
    coefficients = mismatch_coefficients(settings["PDK_ROOT"], sorted(models))

    # operating point
    title = (f"thrum budget operating point, corner {settings['SIGNOFF_CORNER']}, "
             f"{settings['SIGNOFF_VDD']} V, {settings['SIGNOFF_TEMP']} C")
    fixture = op_fixture(cells[OTA_CELL], cells[BIAS_CELL], cells[CMFB_CELL])
    capacitor_lines, capacitor_vectors = capacitor_copies(capacitors)
    text, prints = op_deck(title, header, netlist, fixture, groups, capacitor_lines,
                           capacitor_vectors)
    deck = folder / "budget_op.sp"
    deck.write_text(text)
    values = spice.parse_values(spice.run(deck, timeout=timeout), required=prints)

    outp, outn = values["v(outp)"], values["v(outn)"]
    check_alive(outp, outn, VCM, held=outp - outn, sampled=0.0)

    # per-side sums
    gm = {group: {side: sum(values[fet.vector("gm")] for fet in fets)
                  for side, fets in sides.items()}
          for group, sides in groups.items()}
    cin_sides = [sum(values[fet.vector("cgg")] for fet in fets)
                 for fets in groups["pair"].values()]
    cs_sides = [sum(values[vector] for vector in vectors)
                for vectors in capacitor_vectors.values()]
    cin = sum(cin_sides) / len(cin_sides)
    cs = sum(cs_sides) / len(cs_sides)

    return predict(groups, gm, cin, cs, coefficients, wiring_capacitance(cells) + cp)


def report(budget):
    rows = [
        ("sigma_mv", budget.sigma_mv),
        ("share_pair_mv", budget.shares_mv["pair"]),
        ("share_sinks_mv", budget.shares_mv["sinks"]),
        ("share_top_mv", budget.shares_mv["top"]),
        ("beta", budget.beta),
        ("gm_ratio_sinks", budget.gm_ratios["sinks"]),
        ("gm_ratio_top", budget.gm_ratios["top"]),
        ("cs_pf", budget.cs * 1e12),
        ("cin_pf", budget.cin * 1e12),
        ("cp_pf", budget.cp * 1e12),
    ]
    return "\n".join(f"{name:<16}= {value:.6g}" for name, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m thrum.budget",
        description="Offset sigma of thrum_ota predicted from the kit's mismatch, one corner")
    parser.add_argument("--cp", type=float, default=0.0,
                        help="capacitance at each OTA input in F beyond the plain "
                             "capacitors of the netlists (default 0)")
    parser.add_argument("--timeout", type=float, default=600.0,
                        help="seconds allowed for the ngspice run (default 600)")
    args = parser.parse_args(argv)

    try:
        budget = run_corner(environment(), args.cp, args.timeout)
    except (BudgetError, DeadCircuit, spice.SpiceError, OSError) as error:
        # signoff reads every name=value pair it is given as a figure
        print(f"budget: {str(error).replace('=', ' ')}", file=sys.stderr)
        return 1
    print(report(budget))
    return 0


if __name__ == "__main__":
    sys.exit(main())
