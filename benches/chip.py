#!/usr/bin/env python3
# ==============================================================================
# chip.py  Whole-chip bench: calibration, tone, AC and noise
# ==============================================================================
"""Runs the calibrated filter in two ngspice runs and prints its figures.

Under signoff the header, cell netlist and run folder come from SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. Outside signoff (make sim) they are made here
for the corner given on the command line.
"""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from litgm import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
VCM = 1.2
VREF = 0.25               # differential reference, V
TONE_HZ = 100e3
TONE_VPP = 0.3            # differential, at the source
IBIAS_UA = 10.0           # bias DAC input
CLOCK_HZ = 4e6
RAMP_S = 2e-6
RELEASE_S = 12e-6         # reset release, 10 us after the ramp
STOP_S = 66e-6            # main() sets it from the mode
WINDOW_S = 56e-6          # tone measured over one period from here
RESET_CODE = 20
CYCLES_PER_BIT = 12      # as the search logic
CM_BAND_V = 0.020
DECISION_BAND_V = 1e-3   # hold voltages closer to zero are not judged
BIAS_BAND_V = 1e-3        # on nbias, about 1% of the bias current
OFFSET_MATCH_V = 1e-6
FORCE_OHMS = 100          # source resistance of frefp, frefn
NGSPICE_TIMEOUT_S = 3600
RESET_NODES = "run1_op_nodes.txt"  # node voltages at the reset code, for run 2
HELD_NODES = "run2_op_nodes.txt"   # node voltages at the held code, for run 3
SAME_STATE_DB = 1.0               # AC, tone and noise gains that agree this well
                                  # come from one operating point

# The 500 kHz mode (--bw) halves every frequency of the bench and its figures.
# The tone is measured over one period in either mode, which keeps run 1 short.
MODES = {
    False: {"cutoff_hz": 1e6, "tone_hz": 100e3, "tone_periods": 1, "pass_hz": (1e3, 1e6),
            "stop_hz": (3e6, 30e6), "noise_hz": (1e4, 1e6)},
    True:  {"cutoff_hz": 500e3, "tone_hz": 50e3, "tone_periods": 1, "pass_hz": (1e3, 500e3),
            "stop_hz": (1.5e6, 30e6), "noise_hz": (1e4, 500e3)},
}
BW = False

HIER_LEVELS = ["chip.spice", "filter.spice", "filter_core.spice", "ota.spice",
               "calibrator.spice", "sar_logic.spice"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_2"]
KIT_CELL_FILE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORE = "xchip.xfilter"
NODES = {"v1": (f"{CORE}.v1p", f"{CORE}.v1n"),
         "vl": (f"{CORE}.vlp", f"{CORE}.vln"),
         "v3": ("outp", "outn")}

# Bulk-driven devices of the ladder OTAs: (tail node, well node).
LADDER_INPUTS = {"xa1a": ("inp", "vcm"), "xa1b": ("vcm", "inn"), "xa2": ("v1n", "v1p"),
                 "xa3": ("vln", "vlp"), "xa4": ("v1p", "v1n"),
                 "xa5": ("outn", "outp"), "xa6": ("vlp", "vln"),
                 "xa7": ("outn", "outp")}

# The replica's two OTAs in spice/calibrator.spice: (inp, inn) of each. Each
# pair device's well sits on the opposite input, so the wells are the inputs.
CAL = "xchip.xcal"
REPLICA_INPUTS = {"xrepa": ("rp", "vcm"), "xrepb": ("vcm", "rn")}

# res and cap corner where --rescap is not given, as scripts/header.sh chooses
DEFAULT_RESCAP = {"ss": "high", "ff": "low"}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
def kit_cells_spice():
    """The kit's buffer and inverter subcircuits, cut from its cell library."""
    text = (pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELL_FILE).read_text()
    found, out, keep = set(), [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in KIT_CELLS:
            keep = True
            found.add(words[1])
        if keep:
            out.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    missing = set(KIT_CELLS) - found
    if missing:
        raise BenchError(f"kit cells not found: {sorted(missing)}")
    return "\n".join(out) + "\n"


def mode():
    return MODES[BW]


def halves():
    """OTA halves whose tails carry current: the second is off in the 500 kHz mode."""
    return ["xh1"] if BW else ["xh1", "xh2"]


def check_replica():
    """The replica instances that replica_fwd_v reads must be in the calibrator."""
    lines = [line.split() for line in
             (ROOT / "spice" / "calibrator.spice").read_text().lower().splitlines()]
    for name, (inp, inn) in REPLICA_INPUTS.items():
        if not any(w[:3] == [name, inp, inn] and w[-1] == "ota" for w in lines):
            raise BenchError(f"spice/calibrator.spice has no replica OTA '{name} {inp} {inn} "
                             "... ota', which replica_fwd_v reads")


def write_models(run, corner, temp, vdd, rescap=None):
    """Kit header and cell netlist for a run outside signoff. rescap None
    leaves the res and cap corner to header.sh."""
    run.mkdir(parents=True, exist_ok=True)
    header = run / "header.spice"
    command = [str(ROOT / "scripts" / "header.sh"), corner, str(temp), str(vdd)]
    with open(header, "w") as stream:
        subprocess.run(command + ([rescap] if rescap else []), stdout=stream, check=True)
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise BenchError("no cell netlists in build/xschem: run make netlist")

    # The drawn OTA's extraction stands in for its schematic once make pex
    # has made it, as under sign-off.
    extracted = ROOT / "build" / "pex" / "ota_half.spice"
    if extracted.exists():
        cells = [extracted if c.name == "ota_half.spice" else c for c in cells]
        print(f"note: the OTA's half is the extraction {extracted.relative_to(ROOT)}")
    else:
        print("note: the OTA's half is its schematic, because build/pex/ota_half.spice is missing")
    netlist = run / "cells.spice"
    netlist.write_text("".join(c.read_text() for c in cells) + kit_cells_spice())
    return header, netlist


def local_setup(args):
    """Header and netlist for make sim, in build/sim/CORNER_TEMP_VDD_RESCAP_FORCE_VCM_RAMP."""
    rescap = args.rescap or DEFAULT_RESCAP.get(args.corner, "typical")
    run = (ROOT / "build" / "sim"
           / f"{args.corner}_{args.temp}_{args.vdd}_{rescap}_{args.force_ohms:g}ohm"
             f"_vcm{args.vcm:g}_ramp{args.ramp_us:g}us_tone{args.tone_mvpp:g}mvpp_ibias{args.ibias_ua:g}ua"
             f"{'_bw' if args.bw else ''}")
    header, netlist = write_models(run, args.corner, args.temp, args.vdd, rescap)
    return header, netlist, run, float(args.vdd)


def signoff_setup():
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    return header, netlist, run, float(os.environ["SIGNOFF_VDD"])


def link_logic(run):
    """d_cosim finds the compiled logic relative to the run folder."""
    vvp = ROOT / "build" / "sar" / "sar_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make sar-cosim")
    target = run / "build" / "sar"
    target.parent.mkdir(parents=True, exist_ok=True)
    if target.is_symlink() or target.exists():
        target.unlink()
    target.symlink_to(vvp.parent)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Runs 2 and 3 hold the code with static sources and need no logic. Their
# several analyses met Icarus already finished inside d_cosim, and once that
# left ngspice waiting forever (doc/notes/cosim_hang.md), so they take this
# stand-in, whose outputs sit low as the logic's do at reset.
# Its mode output follows the bw pin, which these runs hold.
HELD_LOGIC = """.subckt sar_logic clk rst_n bw cmp code0 code1 code2 code3 code4 code5
+ chop strobe_en done cal_fail bw_q
""" + "".join(f"r{pin} {pin} 0 1meg\n" for pin in
              ["code0", "code1", "code2", "code3", "code4", "code5", "chop", "strobe_en", "done",
               "cal_fail"]) + "rbw_q bw bw_q 1k\n.ends sar_logic\n"


def deck_head(title, header, netlist, vdd, ramped=False, logic=True):
    """Common part of every deck. ramped starts the supply and references
    from zero with a transient; otherwise they hold their DC values, because
    ngspice solves a transient's first point from the DC values where given.
    logic False puts the stand-in HELD_LOGIC in place of the search logic."""

    def ramp(value, unit=""):
        if ramped:
            return f"pwl(0 0 {RAMP_S} {value}{unit})"
        return f"dc {value}{unit}"

    levels = "\n".join(f".include {ROOT / 'spice' / name}" for name in HIER_LEVELS
                       if logic or name != "sar_logic.spice")
    if not logic:
        levels += "\n" + HELD_LOGIC
    period = 1 / CLOCK_HZ
    return f"""* {title}
.include {header}
{levels}
.include {netlist}

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xchip inp inn outp outn vcm ibias refp refn frefp frefn clk rst_n bw done cal_fail
+ code0 code1 code2 code3 code4 code5 vdd 0 chip

* The load OTA and its bias run from vddload, so that i(vdd) is the chip's
* current alone. Its well diodes hang on outp, outn and draw from no supply.
xload outp outn loadp loadn loadp loadn vcm lpbias lnbias vddload vddload 0 ota
dloadp 0 outn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dloadn 0 outp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xlbp lpbias lpbias vddload vddload sky130_fd_pr__pfet_01v8 w=64 l=2
+ ad=18.56 as=18.56 pd=128.58 ps=128.58
xlbn lnbias lnbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ilbp lpbias 0 18u
ilbn vddload lnbias 18u

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------
vdd vdd 0 {ramp(vdd)}
vload vddload 0 {ramp(vdd)}
ibias vdd ibias {ramp(IBIAS_UA, "u")}
vcmsrc cmsrc 0 {ramp(VCM)}
rcm cmsrc vcm 1k
vrefp refsp 0 {ramp(VCM + VREF / 2)}
vrefn refsn 0 {ramp(VCM - VREF / 2)}
rsensep refsp refp 1k
rsensen refsn refn 1k
rforcep refsp frefp {FORCE_OHMS}
rforcen refsn frefn {FORCE_OHMS}

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
vbw bw 0 {ramp(vdd) if BW else "dc 0"}
vclk clk 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1e-9} {period})
vrst rst_n 0 pwl(0 0 {RELEASE_S} 0 {RELEASE_S + 1e-9} {vdd})
"""


def replica_node(node):
    """Top-level name of a replica input: vcm is the chip's port."""
    return node if node == "vcm" else f"{CAL}.{node}"


def run1_saves():
    saves = ["v(sigp)", "v(sign)", "v(outp)", "v(outn)", "v(vcm)",
             "v(done)", "v(cal_fail)", "i(vdd)", "v(xchip.cmp_l)",
             "v(xchip.nbias)", "v(xchip.xcal.hp)", "v(xchip.xcal.hn)",
             "v(xchip.xcal.strobe)"]
    saves += [f"v(code{bit})" for bit in range(6)]
    saves += [f"v({node})" for pair in NODES.values() for node in pair]
    for ota in LADDER_INPUTS:
        saves += [f"v({CORE}.xcore.{ota}.{half}.tail)" for half in halves()]
    for ota, inputs in REPLICA_INPUTS.items():
        saves += [f"v({CAL}.{ota}.{half}.tail)" for half in halves()]
        saves += [f"v({replica_node(node)})" for node in inputs]
    saves += [f"v({CORE}.{n})" for n in ("v1p", "v1n", "vlp", "vln")]
    saves += ["v(inp)", "v(inn)"]
    return sorted(set(saves))


def run1_deck(header, netlist, vdd, analysis):
    amp = TONE_VPP / 4
    saves = run1_saves()
    if analysis == "op":
        # no save line here, so that print all gives every node
        control = ('op\n'
                   'set width=1000\n'
                   f'print all > {RESET_NODES}\n'
                   'let offset_v = v(outp) - v(outn)\n'
                   'echo "offset_v = $&offset_v"')
    else:
        control = f"""save {' '.join(saves)}
tran 5n {STOP_S} 0 20n
wrdata run1.dat {' '.join(saves)}"""
    return deck_head("chip run 1: calibration and tone", header, netlist, vdd,
                     ramped=analysis == "tran") + f"""
* ------------------------------------------------------------------------------
* Tone through 1 kohm a side
* ------------------------------------------------------------------------------
vsigp sigp 0 sin({VCM} {amp} {TONE_HZ})
vsign sign 0 sin({VCM} {-amp} {TONE_HZ})
rsigp sigp inp 1k
rsign sign inn 1k

* XSPICE lowers trtol to 1 for the whole circuit. The logic changes only at
* clock edges, so the analog default of 7 is kept, which halves the run time.
* With the OTA in halves KLU takes a fifth less time than the default solver
* (doc/notes/klu_solver.md).
.option xtrtol=7 klu

.control
* Twelve digits, because a step squeezed at a clock edge can fall below the
* default eight and repeat a time stamp.
set wr_singlescale
set numdgt=12
option noinit
{control}
.endc
.end
"""


def op_nodes(run, name):
    """Node voltages of an operating point from a deck's 'print all': every
    named node, leaving out branch currents and the devices' internal nodes,
    whose names hold '#'."""
    path = run / name
    if not path.exists():
        raise BenchError(f"{path} is missing: the deck printed no node voltages")
    nodes = {}
    for line in path.read_text().splitlines():
        node, sep, value = line.partition(" = ")
        if not sep:
            raise BenchError(f"{path}: unparsed line '{line}'")
        if "#" not in node:
            nodes[node.strip()] = float(value)
    if not nodes:
        raise BenchError(f"{path}: no node voltages")
    return nodes


def nodeset_lines(nodes):
    items = [f"v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    return "\n".join(".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def code_bits(vdd, code):
    """Each of the six code inputs' voltage for a code: vdd for a 1, 0 for a 0."""
    return [(bit, vdd if (code >> bit) & 1 else 0) for bit in range(6)]


def held_code_inputs(vdd, code):
    """Signal through 1 kohm a side, as the filter sees it in use, and the code
    held by static sources."""
    sources = "\n".join(f"vcode{bit} code{bit} 0 dc {level}"
                        for bit, level in code_bits(vdd, code))
    return f"""vsigp sigp 0 dc {VCM} ac 0.5
vsign sign 0 dc {VCM} ac -0.5
rsigp sigp inp 1k
rsign sign inn 1k
{sources}"""


def run2_deck(header, netlist, vdd, code, nodes):
    alter = "\n".join(f"alter vcode{bit} dc = {level}" for bit, level in code_bits(vdd, code))
    return deck_head("chip run 2: AC at the reset code and at a held code", header, netlist,
                     vdd, logic=False) + f"""
* ------------------------------------------------------------------------------
* Signal through 1 kohm a side, code held by static sources
* ------------------------------------------------------------------------------
{held_code_inputs(vdd, RESET_CODE)}

* Every operating point here starts from run 1's at the reset code. From no
* start the solver can land in a second DC state with the ladder's nodes near
* vdd, which the supply ramp of run 1 never reaches (doc/notes/second_dc_state.md).
* The held code's operating point is printed for run 3.
{nodeset_lines(nodes)}

.options sparse
.control
set wr_singlescale
set numdgt=12
op
let offset_v = v(outp) - v(outn)
echo "offset_v = $&offset_v"
ac dec 100 1k 30meg
let gain = db(v(outp) - v(outn))
wrdata ac_reset.dat gain
{alter}
ac dec 100 1k 30meg
let gain = db(v(outp) - v(outn))
wrdata ac_code.dat gain
op
set width=1000
print all > {HELD_NODES}
.endc
.end
"""


def run3_deck(header, netlist, vdd, code, nodes):
    """Noise at the held code, in a process of its own whose only operating
    point starts from run 2's at that code: within one process the noise
    analysis's operating point fell into the second DC state at sf -40 C 1.62 V
    where the AC's did not (doc/notes/second_dc_state.md)."""
    return deck_head("chip run 3: noise at a held code", header, netlist, vdd,
                     logic=False) + f"""
* ------------------------------------------------------------------------------
* Signal source as in run 2, code held by static sources
* ------------------------------------------------------------------------------
{held_code_inputs(vdd, code)}

{nodeset_lines(nodes)}

* gmin ten times the default: with the off halves' nodes held only by
* leakage, the default left .noise's operating point ill-conditioned at ff
* 85 C in the 500 kHz mode, and its gain 3.4 dB under the AC's
* (doc/notes/noise_gmin.md). The AC gain moves by 0.0001 dB.
.options sparse gmin=1e-11
.control
set wr_singlescale
set numdgt=12
noise v(outp, outn) vsigp dec 50 1k 10meg
setplot previous
wrdata noise_code.dat onoise_spectrum inoise_spectrum
.endc
.end
"""


def ngspice(run, name, text, offset=True):
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log = run / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run,
                                stdout=stream, stderr=subprocess.STDOUT,
                                timeout=NGSPICE_TIMEOUT_S)
    output = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited {result.returncode}, see {log}")
    for bad in ("Error", "error:", "Timestep too small", "singular matrix"):
        if bad in output:
            raise BenchError(f"ngspice {name}: '{bad}' in {log}")
    if not offset:
        return None
    values = [line.split("=")[1] for line in output.splitlines()
              if line.startswith("offset_v =")]
    if len(values) != 1:
        raise BenchError(f"ngspice {name}: no operating-point offset in {log}")
    return float(values[0])


# ------------------------------------------------------------------------------
# Run 1 figures
# ------------------------------------------------------------------------------
class Record:
    """A wrdata file with the names that the deck saved, in order."""

    def __init__(self, data, saved):
        self.path, self.scale, self.vectors, self.saved = data.path, data.scale, data.vectors, saved


def column(data, name):
    if name not in data.saved:
        raise BenchError(f"{name} missing from {data.path}")
    return data.vectors[data.saved.index(name)]


def last_outside(t, values, target, band, start, stop):
    """Last time in [start, stop] at which values leave target +- band."""
    window = (t >= start) & (t <= stop)
    outside = window & (np.abs(values - target) > band)
    return t[outside][-1] if outside.any() else start


def code_trace(data, vdd):
    """The code on the six code pins at every time point."""
    return sum((column(data, f"v(code{bit})") > vdd / 2).astype(int) << bit
               for bit in range(6))


def code_at(t, data, vdd, when):
    return int(code_trace(data, vdd)[np.searchsorted(t, when)])


def pass_result(t, data, vdd, start, period, cycles, inverted):
    """Code a pass ends at, from its last trial code and its last decision."""
    bit_time = cycles * period
    trial = code_at(t, data, vdd, start + 5.5 * bit_time)
    cmp_index = np.searchsorted(t, start + 6 * bit_time - period / 4)
    high = column(data, "v(xchip.cmp_l)")[cmp_index] > vdd / 2
    return trial & ~1 if high != inverted else trial


def wrong_decisions(t, data, vdd):
    """Strobes whose latched decision disagrees with the hold voltage."""
    strobe = column(data, "v(xchip.xcal.strobe)")
    hold = column(data, "v(xchip.xcal.hp)") - column(data, "v(xchip.xcal.hn)")
    decision = column(data, "v(xchip.cmp_l)")
    rises = np.where((strobe[1:] > vdd / 2) & (strobe[:-1] <= vdd / 2))[0]
    count = 0
    for index in rises:
        later = np.searchsorted(t, t[index] + 50e-9)
        if abs(hold[index]) > DECISION_BAND_V and (decision[later] > vdd / 2) != (hold[index] > 0):
            count += 1
    return count


def run1_figures(run, vdd):
    saved = run1_saves()
    data = Record(measure.read_wrdata(run / "run1.dat", kinds="r" * len(saved)), saved)
    t = data.scale
    period = 1 / CLOCK_HZ
    figures = {}

    # start-up of every integrating node's common mode
    vcm = column(data, "v(vcm)")
    settled = RAMP_S
    for positive, negative in NODES.values():
        cm = (column(data, f"v({positive})") + column(data, f"v({negative})")) / 2
        before = (t >= RAMP_S) & (t <= RELEASE_S)
        if abs(cm[before][-1] - vcm[before][-1]) > CM_BAND_V:
            raise BenchError(f"{positive}, {negative}: common mode still "
                             f"{1e3 * (cm[before][-1] - vcm[before][-1]):.1f} mV from vcm "
                             "at reset release, so start-up took longer than the window")
        settled = max(settled, last_outside(t, cm, vcm, CM_BAND_V, RAMP_S, RELEASE_S))
    figures["startup_us"] = (settled - RAMP_S) * 1e6

    # search
    done = column(data, "v(done)")
    after = (t > RELEASE_S) & (done > vdd / 2)
    if not after.any():
        raise BenchError("done never rose")
    done_time = t[after][0]
    search = (t > RELEASE_S) & (t < done_time)
    moved = search & (code_trace(data, vdd) != RESET_CODE)
    if not moved.any():
        raise BenchError("the code never left the reset code")
    start_a = t[moved][0]
    cycles = CYCLES_PER_BIT
    code_a = pass_result(t, data, vdd, start_a, period, cycles, False)
    code_b = pass_result(t, data, vdd, start_a + 6 * cycles * period, period, cycles, True)
    final = code_at(t, data, vdd, WINDOW_S)
    if final != (code_a + code_b + 1) // 2:
        raise BenchError(f"code {final} is not the mean of passes {code_a} and {code_b}")
    nbias = column(data, "v(xchip.nbias)")
    steady = np.mean(nbias[(t > WINDOW_S - 5e-6) & (t < WINDOW_S)])
    bias_time = last_outside(t, nbias, steady, BIAS_BAND_V, RELEASE_S, WINDOW_S)
    figures["settle_us"] = (max(done_time, bias_time) - RELEASE_S) * 1e6
    figures["code"] = final
    figures["code_a"] = code_a
    figures["code_b"] = code_b
    figures["wrong_decisions"] = wrong_decisions(t, data, vdd)
    figures["cal_fail"] = int(column(data, "v(cal_fail)")[np.searchsorted(t, WINDOW_S)] > vdd / 2)

    # tone
    out = column(data, "v(outp)") - column(data, "v(outn)")
    source = column(data, "v(sigp)") - column(data, "v(sign)")
    periods = mode()["tone_periods"]
    gain = (measure.fundamental_amplitude(t, out, TONE_HZ, WINDOW_S, periods)
            / measure.fundamental_amplitude(t, source, TONE_HZ, WINDOW_S, periods))
    figures["gain_db"] = measure.db(gain)
    figures["thd_db"] = measure.thd_db(t, out, TONE_HZ, WINDOW_S, periods)

    # forward bias of the bulk-driven junctions over the tone
    window = (t >= WINDOW_S) & (t <= WINDOW_S + periods / TONE_HZ)
    worst = -np.inf
    for ota, wells in LADDER_INPUTS.items():
        for half in halves():
            tail = column(data, f"v({CORE}.xcore.{ota}.{half}.tail)")
            for well in wells:
                name = well if well in ("inp", "inn", "outp", "outn", "vcm") else f"{CORE}.{well}"
                worst = max(worst, np.max((tail - column(data, f"v({name})"))[window]))
    figures["junction_fwd_v"] = worst

    # forward bias of the replica's pair junctions from reset release on
    span = (t >= RELEASE_S) & (t <= WINDOW_S + periods / TONE_HZ)
    worst = -np.inf
    for ota, wells in REPLICA_INPUTS.items():
        for half in halves():
            tail = column(data, f"v({CAL}.{ota}.{half}.tail)")
            for well in wells:
                worst = max(worst, np.max((tail - column(data, f"v({replica_node(well)})"))[span]))
    figures["replica_fwd_v"] = worst

    current = -column(data, "i(vdd)")
    figures["idd_ma"] = np.mean(current[window]) * 1e3
    return figures


# ------------------------------------------------------------------------------
# Run 2 figures
# ------------------------------------------------------------------------------
def run2_figures(run, tone_gain_db):
    figures = {}
    code = measure.read_wrdata(run / "ac_code.dat")
    reset = measure.read_wrdata(run / "ac_reset.dat")
    f, gain = code.scale, code.vectors[0]
    nominal = mode()["cutoff_hz"]
    figures["fc_error_pct"] = measure.fc_error_pct(f, gain, nominal)
    figures["fc_uncal_error_pct"] = measure.fc_error_pct(reset.scale, reset.vectors[0], nominal)
    figures["ripple_db"] = measure.ripple_db(f, gain, *mode()["pass_hz"])
    figures["atten_db"] = measure.atten_db(f, gain, *mode()["stop_hz"])
    figures["notch_mhz"] = measure.notch_hz(f, gain, nominal) / 1e6
    noise = measure.read_wrdata(run / "noise_code.dat", kinds="rr")
    figures["noise_uvrms"] = measure.noise_uvrms(noise.scale, noise.vectors[0], *mode()["noise_hz"])

    # The AC at the held code must be about the state that run 1's tone went
    # through, and the noise about the AC's: a run in the second DC state
    # shows a gain some 40 dB lower.
    ac_100k = float(np.interp(TONE_HZ, f, gain))
    if abs(ac_100k - tone_gain_db) > SAME_STATE_DB:
        raise BenchError(f"AC gain at the held code {ac_100k:.2f} dB at {TONE_HZ:g} Hz against "
                         f"the tone's {tone_gain_db:.2f} dB: another operating point")
    noise_gain_db = 20 * np.log10(noise.vectors[0][0] / noise.vectors[1][0])
    ac_low = float(np.interp(noise.scale[0], f, gain))
    if abs(noise_gain_db - ac_low) > SAME_STATE_DB:
        raise BenchError(f"noise run's gain {noise_gain_db:.2f} dB at {noise.scale[0]:g} Hz "
                         f"against the AC's {ac_low:.2f} dB: another operating point")
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    global FORCE_OHMS, VCM, TONE_VPP, IBIAS_UA, RAMP_S, RELEASE_S, STOP_S, WINDOW_S, BW, TONE_HZ
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--rescap", choices=["typical", "high", "low"],
                        help="res and cap corner; default as header.sh: high at ss, "
                             "low at ff, else typical")
    parser.add_argument("--force-ohms", type=float, default=FORCE_OHMS,
                        help="source resistance of the force pins frefp, frefn")
    parser.add_argument("--vcm", type=float, default=VCM, help="common-mode input, V")
    parser.add_argument("--ramp-us", type=float, default=RAMP_S * 1e6,
                        help="supply ramp; reset release and the measurements move with it")
    parser.add_argument("--tone-mvpp", type=float, default=TONE_VPP * 1e3,
                        help="differential tone amplitude at the source, mVpp")
    parser.add_argument("--ibias-ua", type=float, default=IBIAS_UA,
                        help="bias current into the ibias pin, uA")
    parser.add_argument("--bw", action="store_true",
                        help="bw pin high: the 500 kHz mode, with every frequency of the bench halved")
    args = parser.parse_args()
    BW = args.bw
    TONE_HZ = mode()["tone_hz"]
    STOP_S = WINDOW_S + mode()["tone_periods"] / TONE_HZ
    FORCE_OHMS = args.force_ohms
    IBIAS_UA = args.ibias_ua
    TONE_VPP = args.tone_mvpp * 1e-3
    VCM = args.vcm
    delay = args.ramp_us * 1e-6 - RAMP_S
    RAMP_S, RELEASE_S, STOP_S, WINDOW_S = (t + delay for t in (RAMP_S, RELEASE_S, STOP_S, WINDOW_S))
    check_replica()
    if "SIGNOFF_DIR" in os.environ:
        header, netlist, run, vdd = signoff_setup()
    else:
        header, netlist, run, vdd = local_setup(args)
    link_logic(run)

    # The cosimulated logic starts once per ngspice process, so the operating
    # point of run 1 is a process of its own on the same deck.
    offset1 = ngspice(run, "run1_op", run1_deck(header, netlist, vdd, "op"))
    ngspice(run, "run1", run1_deck(header, netlist, vdd, "tran"), offset=False)
    figures = run1_figures(run, vdd)
    offset2 = ngspice(run, "run2", run2_deck(header, netlist, vdd, figures["code"],
                                             op_nodes(run, RESET_NODES)))
    if abs(offset1 - offset2) > OFFSET_MATCH_V:
        raise BenchError(f"offsets {offset1:.3e} and {offset2:.3e} V differ: "
                         "the runs drew different mismatch")
    ngspice(run, "run3", run3_deck(header, netlist, vdd, figures["code"],
                                   op_nodes(run, HELD_NODES)), offset=False)
    figures["offset_mv"] = offset1 * 1e3
    figures.update(run2_figures(run, figures["gain_db"]))
    print("note: noise_uvrms is from .noise with the clock stopped, an estimate "
          "for a clocked circuit")
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"chip bench failed: {error}", file=sys.stderr)
        sys.exit(1)
