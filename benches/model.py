#!/usr/bin/env python3
# ==============================================================================
# model.py  Model bench: fit, calibrate, compare with transistors
# ==============================================================================
"""Characterises the OTA, replica and ladder parts at one corner, fits the
error-and-noise model of litgm/model.py, and compares its cut-off with a
transistor AC of the filter at the model's calibrated code and at codes 0, 20
and 63. With --bw every deck runs in the 500 kHz mode (full low) and the
figures are taken against its nominal cut-off.

Under signoff the header, cell netlist and run folder come from SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. Outside signoff (make model) they are made
here for the corner given on the command line.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import chip  # noqa: E402
from litgm import measure, model  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
VCM               = 1.2
CHARACTERISED     = (0, 10, 20, 30, 40, 50, 63)        # codes with AC, DC sweep and noise
COMPARED          = (0, 20, 63)                          # filter AC codes beside the model's
CM_STEP_V         = 0.03                                 # common-mode step for Gm's sensitivity
G_OUT_STEP_V      = 0.004                                # the same for the output conductance's
SWEEP_V           = np.round(np.arange(-0.30, 0.3001, 0.02), 3)  # differential DC sweep
SC_CYCLES         = 12                                   # switched-capacitor transient
SC_AVERAGED       = 8                                    # last cycles averaged
HOLD_CYCLES       = 24                                   # hold-capacitor transient
HOLD_LEAK_OHMS    = 1e9                                  # DC path of the hold nodes to vcm
NGSPICE_TIMEOUT_S = 1800

CELL_LEVELS = ["filter.spice", "filter_core.spice", "ota.spice"]
OTA_LEVEL   = ROOT / "spice" / "ota.spice"

# The 500 kHz mode (--bw): every OTA runs on its first half, the switched
# capacitors on their half A and C_h on two of its quarters, and the ladder's
# gneg cells switch as litgm/model.py counts them.
BW = False


def mode():
    return chip.MODES[BW]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
def local_setup(args):
    """Header and netlist for make model, in build/model/CORNER_TEMP_VDD_RESCAP."""
    rescap = args.rescap or chip.DEFAULT_RESCAP.get(args.corner, "typical")
    run = ROOT / "build" / "model" / f"{args.corner}_{args.temp}_{args.vdd}_{rescap}{'_bw' if BW else ''}"
    header, netlist = chip.write_models(run, args.corner, args.temp, args.vdd, rescap)
    return header, netlist, run, float(args.vdd), float(args.temp)


def signoff_setup():
    return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]))


def ngspice(run, name, text):
    """Runs a deck and returns its standard output. ngspice's notes go to a
    file of their own, because in one file they split the echoed rows."""
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log, notes = run / f"{name}.log", run / f"{name}.err"
    with open(log, "w") as stream, open(notes, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=stream,
                                stderr=errors, timeout=NGSPICE_TIMEOUT_S)
    output = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited {result.returncode}, see {log} and {notes}")
    for path, text in ((log, output), (notes, notes.read_text())):
        for bad in ("Error", "error:", "Timestep too small", "singular matrix"):
            if bad in text:
                raise BenchError(f"ngspice {name}: '{bad}' in {path}")
    return output


def code_alters(indent="  "):
    """Control lines that set the six code sources from the variable code."""
    lines = []
    for bit in range(6):
        lines.append(f"{indent}let b{bit} = vsupply * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))")
        lines.append(f"{indent}alter vcode{bit} dc = $&b{bit}")
    return "\n".join(lines)


def full_v(vdd):
    return 0 if BW else vdd


def bias_lines(vdd):
    sources = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(6))
    return f"""vdd vdd 0 {vdd}
vfull full 0 {full_v(vdd)}
ibias vdd ibias 10u
vcm vcm 0 {VCM}
xdac ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd 0 bias_dac
{sources}
.csparam vsupply = {vdd}"""


# ------------------------------------------------------------------------------
# Cell deck
# ------------------------------------------------------------------------------
def drive(port, magnitude):
    """Control lines that set a differential AC drive on the sources of one
    side of the OTA (in or out), or take it off with magnitude 0."""
    phase = 180 if magnitude else 0
    return (f"  alter v{port}p acmag = {magnitude:g}\n  alter v{port}n acmag = {magnitude:g}\n"
            f"  alter v{port}n acphase = {phase}")


def cm_steps():
    """Control lines for Gm at 1 kHz with the outputs, then the inputs, moved
    off vcm in common mode, at the code of the variable point."""
    lines = []
    for port in ("out", "in"):
        for shift in (-CM_STEP_V, CM_STEP_V):
            lines += [f"  alter v{port}p dc = {VCM + shift:g}",
                      f"  alter v{port}n dc = {VCM + shift:g}",
                      "  ac lin 1 1k 1k",
                      "  let gm = real(i(voutp) - i(voutn)) / 2",
                      f'  echo "cm_row $point {0 if port == "out" else 1} {shift:g} $&gm"',
                      f"  alter v{port}p dc = {VCM}",
                      f"  alter v{port}n dc = {VCM}"]
    return "\n".join(lines)


def g_out_steps():
    """Control lines for the output conductance at 1 kHz with the outputs at
    vcm and moved off it in common mode, with the output drive on."""
    lines = []
    for shift in (-G_OUT_STEP_V, 0.0, G_OUT_STEP_V):
        lines += [f"  alter voutp dc = {VCM + shift:g}",
                  f"  alter voutn dc = {VCM + shift:g}",
                  "  ac lin 1 1k 1k",
                  "  let g_out = -real(i(voutp) - i(voutn)) / 2",
                  f'  echo "g_out_row $point {shift:g} $&g_out"']
    lines += [f"  alter voutp dc = {VCM}", f"  alter voutn dc = {VCM}"]
    return "\n".join(lines)


def cells_deck(header, netlist, vdd):
    """The OTA with inputs and outputs held by sources, and beside it the other
    parts of the ladder, each held by its own source: a gneg cell on and one
    off, a well diode and one capacitor of each ladder size."""
    capacitors = "\n".join(
        f"xcap{i} cap{i} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1\n"
        f"vcap{i} cap{i} 0 dc {VCM} ac 1"
        for i, side in enumerate(model.CAPACITOR_SIDES_UM.values()))
    probes = " ".join(f"i(vcap{i})" for i in range(len(model.CAPACITOR_SIDES_UM)))
    codes = " ".join(str(c) for c in CHARACTERISED)
    sweep = " ".join(f"{v:g}" for v in SWEEP_V)
    return f"""* model bench: OTA, gneg, well diode and capacitors
.include {header}
.include {OTA_LEVEL}
.include {netlist}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
{bias_lines(vdd)}

* ------------------------------------------------------------------------------
* OTA held at its ports
* ------------------------------------------------------------------------------
xdut inp inn outp outn outp outn vcm pbias nbias full vdd 0 ota
vinp inp 0 dc {VCM} ac 0
vinn inn 0 dc {VCM} ac 0
voutp outp 0 dc {VCM} ac 0
voutn outn 0 dc {VCM} ac 0

* Output current sensed as a voltage, (i_p - i_n) / 2 in V per A, for .noise
hsensea sensea 0 voutp 0.5
hsense sense sensea voutn -0.5

* ------------------------------------------------------------------------------
* Other ladder parts
* ------------------------------------------------------------------------------
xneg negp negn nbias 0 gneg
vnegp negp 0 dc {VCM} ac 0.5
vnegn negn 0 dc {VCM} ac -0.5
xnegoff negoffp negoffn 0 0 gneg
vnegoffp negoffp 0 dc {VCM} ac 0.5
vnegoffn negoffn 0 dc {VCM} ac -0.5
dwell 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area={model.WELL_AREA_UM2} pj={model.WELL_PERIMETER_UM}
vwell well 0 dc {VCM} ac 1
{capacitors}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
option noinit

* Every code: operating point, Gm at 1 kHz, and the drive of each replica OTA.
* The first replica OTA's current leaves its plot through a shell variable.
let code = 0
while code < 64
{code_alters()}
  op
  let tail = v(xdut.xh1.tail)
  let drain1 = v(xdut.xh1.d1)
  let drain2 = v(xdut.xh1.d2)
  echo "op_row $&code $&tail $&drain1 $&drain2"
{drive("in", 0.5)}
  ac lin 1 1k 1k
  let gm = real(i(voutp) - i(voutn)) / 2
  echo "gm_row $&code $&gm"
{drive("in", 0)}
  alter vinp dc = {VCM + model.REPLICA_DRIVE_V}
  op
  let replica_a = (i(voutp) - i(voutn)) / 2
  set replica_a = "$&replica_a"
  alter vinp dc = {VCM}
  alter vinn dc = {VCM - model.REPLICA_DRIVE_V}
  op
  let replica_b = (i(voutp) - i(voutn)) / 2
  alter vinn dc = {VCM}
  echo "replica_row $&code $replica_a $&replica_b"
  let code = code + 1
end

* Characterised codes: admittances, DC sweep and noise
foreach point {codes}
  let code = $point
{code_alters()}
{drive("in", 0.5)}
  ac dec 20 1k 10meg
  wrdata ac_in_code$point i(vinp) i(vinn) i(voutp) i(voutn) i(vnegp) i(vnegn) i(vnegoffp) i(vnegoffn) i(vwell) {probes}
{drive("in", 0)}
{drive("out", 0.5)}
  ac dec 20 1k 10meg
  wrdata ac_out_code$point i(vinp) i(vinn) i(voutp) i(voutn)
{g_out_steps()}
{drive("out", 0)}
{drive("in", 0.5)}
{cm_steps()}
{drive("in", 0)}
  noise v(sense) vinp dec 20 1k 10meg
  setplot previous
  wrdata noise_code$point onoise_spectrum
  foreach vd {sweep}
    let vhalf = $vd / 2
    let vpos = {VCM} + vhalf
    let vneg = {VCM} - vhalf
    alter vinp dc = $&vpos
    alter vinn dc = $&vneg
    op
    let iout = (i(voutp) - i(voutn)) / 2
    let fwdp = v(xdut.xh1.tail) - v(inp)
    let fwdn = v(xdut.xh1.tail) - v(inn)
    echo "sweep_row $point $vd $&iout $&fwdp $&fwdn"
  end
  alter vinp dc = {VCM}
  alter vinn dc = {VCM}
end
.endc
.end
"""



# ------------------------------------------------------------------------------
# Node common-mode deck
# ------------------------------------------------------------------------------
NODE_REPLICAS = ("term", "gyr", "hold")


def node_replicas():
    """OTAs whose crossed inputs come from their own outputs set the common
    mode of a node at its operating point, with gneg cells in the node's ratio
    of OTAs to cells on. A terminated node (V1, V3) has one to one and VL
    none in the 1 MHz mode, and every ladder node two to one in the 500 kHz
    mode. The hold nodes carry the replica's two OTAs alone, and no wells."""
    otas = {"term": 2 if BW else 1, "gyr": 2 if BW else 1, "hold": 1}
    cells = {"term": 1, "gyr": 1 if BW else 0, "hold": 0}
    lines = []
    for node in NODE_REPLICAS:
        p, n = f"{node}p", f"{node}n"
        lines += [f"x{node}{k} {n} {p} {p} {n} {p} {n} vcm pbias nbias full vdd 0 ota"
                  for k in range(otas[node])]
        lines += [f"x{node}neg{k} {p} {n} nbias 0 gneg" for k in range(cells[node])]
        if node != "hold":
            lines += [f"d{node}{side} 0 {node}{side} sky130_fd_pr__model__parasitic__diode_ps2nw "
                      f"area={model.WELL_AREA_UM2} pj={model.WELL_PERIMETER_UM}" for side in "pn"]
    return "\n".join(lines)


def node_deck(header, netlist, vdd):
    return f"""* model bench: common mode of the ladder's nodes
.include {header}
.include {OTA_LEVEL}
.include {netlist}

{bias_lines(vdd)}

* ------------------------------------------------------------------------------
* Node common mode
* ------------------------------------------------------------------------------
{node_replicas()}

* Every operating point starts at vcm. From the last code's, the solver found
* a second state with the nodes some 0.3 V above vcm at slow_cold.
.nodeset {" ".join(f"v({node}{side})={VCM}" for node in NODE_REPLICAS for side in "pn")}

.control
option noinit
let code = 0
while code < 64
{code_alters()}
  op
  let cm_term = (v(termp) + v(termn)) / 2
  let cm_gyr = (v(gyrp) + v(gyrn)) / 2
  let cm_hold = (v(holdp) + v(holdn)) / 2
  echo "node_row $&code $&cm_term $&cm_gyr $&cm_hold"
  let code = code + 1
end
.endc
.end
"""


# ------------------------------------------------------------------------------
# Switched-capacitor deck
# ------------------------------------------------------------------------------
def switched_capacitors(vdd, strobe, plus, minus):
    """Supply, clock phases and reference, through the force pins' source
    resistance, into the switched capacitors, whose far side is plus, minus.
    Half B runs on the same phases, or is held off in the 500 kHz mode."""
    period = 1 / model.CLOCK_HZ
    half_b = "0 vdd 0 vdd" if BW else "phi1 phi1b phi2 phi2b"
    return f"""vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1e-9} {period})
vstrobe strobe_en 0 {strobe}
xphases clk strobe_en phi1 phi1b phi2 phi2b strobe vdd 0 clock_phases
vrefp refp 0 {VCM + model.REFERENCE_V / 2}
vrefn refn 0 {VCM - model.REFERENCE_V / 2}
rforcep refp ap {chip.FORCE_OHMS}
rforcen refn an {chip.FORCE_OHMS}
xsc ap an {plus} {minus} phi1 phi1b phi2 phi2b {half_b} vdd 0 sc_resistor"""


def sc_deck(header, netlist, vdd):
    """The switched capacitors between the reference, through the force pins'
    source resistance, and hold nodes held at vcm, clocked at 4 MHz."""
    period = 1 / model.CLOCK_HZ
    start, stop = (SC_CYCLES - SC_AVERAGED) * period, SC_CYCLES * period
    return f"""* model bench: switched-capacitor resistor
.include {header}
.include {netlist}

{switched_capacitors(vdd, 0, "bp", "bn")}
vbp bp 0 {VCM}
vbn bn 0 {VCM}

.control
option noinit
tran 0.2n {stop}
meas tran charge_p integ i(vbp) from={start} to={stop}
meas tran charge_n integ i(vbn) from={start} to={stop}
let g_sc = abs(charge_p - charge_n) / 2 / {stop - start} / {model.REFERENCE_V}
echo "g_sc = $&g_sc"
.endc
.end
"""


def hold_deck(header, netlist, vdd, current):
    """The switched capacitors against the hold capacitor, which a current
    source charges in place of the replica. The current is the switched
    capacitors' from nodes held at vcm, so the hold voltage settles near zero
    at the strobe, as at the replica's balance. The comparator is left out."""
    period = 1 / model.CLOCK_HZ
    start, stop = (HOLD_CYCLES - SC_AVERAGED) * period, HOLD_CYCLES * period
    side = model.HOLD_SIDE_UM
    return f"""* model bench: switched capacitors against the hold capacitor
.include {header}
.include {netlist}

vcm vcm 0 {VCM}
{switched_capacitors(vdd, vdd, "hp", "hn")}

* Hold capacitor, its wire load and a DC path for the operating point. The
* second pair of quarters is switched as in the calibrator.
xcha hp hn sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1
xchb hn hp sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1
xchc hp tc sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1
xchd hn td sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1
vfull full 0 {full_v(vdd)}
vfullb fullb 0 {vdd - full_v(vdd)}
xswcn tc full hn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xswcp tc fullb hn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdn td full hp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xswdp td fullb hp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
cwhp hp 0 {model.HOLD_WIRE_F:g}
cwhn hn 0 {model.HOLD_WIRE_F:g}
rleakp hp vcm {HOLD_LEAK_OHMS:g}
rleakn hn vcm {HOLD_LEAK_OHMS:g}

* Replica stand-in, off at the operating point
bhold hn hp i = {current:.6e} * min(time / 1n, 1)

.control
option noinit
save v(hp) v(hn) v(strobe)
tran 0.2n {stop}
let vo = v(hp) - v(hn)
meas tran vo_strobe find vo when v(strobe)={vdd / 2} rise=last
meas tran vo_mean avg vo from={start} to={stop}
echo "hold_row {current:.6e} $&vo_strobe $&vo_mean"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Filter deck
# ------------------------------------------------------------------------------
def filter_deck(header, netlist, vdd, codes):
    """The filter at held codes, driven through 1 kohm a side and loaded by
    an OTA whose outputs are held, its wells and 0.5 pF a side."""
    levels = "\n".join(f".include {ROOT / 'spice' / name}" for name in CELL_LEVELS)
    return f"""* model bench: filter AC at held codes
.include {header}
{levels}
.include {netlist}

{bias_lines(vdd)}
vsigp sigp 0 dc {VCM} ac 0.5
vsign sign 0 dc {VCM} ac -0.5
rsigp sigp inp {model.SOURCE_OHMS:g}
rsign sign inn {model.SOURCE_OHMS:g}
xfilter inp inn outp outn vcm pbias nbias full vdd 0 filter

* Next stage. It runs in the filter's mode, so that it is the OTA that the cell
* deck measured. The chip bench's load keeps both halves on, some 20 fF more a
* side in the 500 kHz mode, which moves the cut-off by -0.05% at typical.
xload outp outn loadp loadn loadp loadn vcm pbias nbias full vdd 0 ota
vloadp loadp 0 {VCM}
vloadn loadn 0 {VCM}
dloadp 0 outn sky130_fd_pr__model__parasitic__diode_ps2nw area={model.WELL_AREA_UM2} pj={model.WELL_PERIMETER_UM}
dloadn 0 outp sky130_fd_pr__model__parasitic__diode_ps2nw area={model.WELL_AREA_UM2} pj={model.WELL_PERIMETER_UM}
cloadp outp 0 {model.LOAD_F:g}
cloadn outn 0 {model.LOAD_F:g}

.control
set wr_singlescale
option noinit
foreach point {" ".join(str(c) for c in codes)}
  let code = $point
{code_alters()}
  ac dec 100 1k 3meg
  let gain = v(outp) - v(outn)
  wrdata filter_code$point gain
end
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reading the cell deck
# ------------------------------------------------------------------------------
def rows(output, kind, width):
    """The echo lines 'kind v1 v2 ...' of a log, as float arrays."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] != [kind]:
            continue
        if len(words) != width + 1:
            raise BenchError(f"unparsed {kind} line '{line}'")
        try:
            found.append([float(w) for w in words[1:]])
        except ValueError:
            raise BenchError(f"unparsed {kind} line '{line}'") from None
    return np.array(found)


class Characterised:
    """Everything the cell deck measured at one corner."""

    def __init__(self, run, output, node_output):
        ops = rows(output, "op_row", 4)
        gms = rows(output, "gm_row", 2)
        replicas = rows(output, "replica_row", 3)
        for name, table in (("op_row", ops), ("gm_row", gms), ("replica_row", replicas)):
            if table.shape[0] != model.TOP_CODE + 1 or np.any(table[:, 0] != np.arange(64)):
                raise BenchError(f"{name}: {table.shape[0]} lines where codes 0 to 63 were expected")
        self.codes = np.arange(model.TOP_CODE + 1)
        self.gm = gms[:, 1]
        self.replica = replicas[:, 1] + replicas[:, 2]
        self.tail = ops[:, 1]
        self.drain = np.maximum(ops[:, 2], ops[:, 3])
        self.v_fwd = self.tail - VCM
        nodes = rows(node_output, "node_row", 4)
        if nodes.shape[0] != model.TOP_CODE + 1 or np.any(nodes[:, 0] != np.arange(64)):
            raise BenchError(f"node_row: {nodes.shape[0]} lines where codes 0 to 63 were expected")
        self.cm_term = nodes[:, 1] - VCM
        self.cm_gyrator = nodes[:, 2] - VCM
        self.cm_hold = nodes[:, 3] - VCM

        sweeps = rows(output, "sweep_row", 5)
        steps = rows(output, "cm_row", 4)
        conductances = rows(output, "g_out_row", 3)
        self.ports, self.odds, self.junctions, self.noise = {}, {}, {}, {}
        self.sensitivity = {}
        self.passives = {}
        for code in CHARACTERISED:
            inside = sweeps[sweeps[:, 0] == code]
            if inside.shape[0] != len(SWEEP_V):
                raise BenchError(f"sweep at code {code}: {inside.shape[0]} points, "
                                 f"{len(SWEEP_V)} expected")
            step = steps[steps[:, 0] == code]
            if step.shape[0] != 4:
                raise BenchError(f"common-mode steps at code {code}: {step.shape[0]} lines, 4 expected")
            low, high = ([step[(step[:, 1] == port) & (sign * step[:, 2] > 0), 3][0] for port in (0, 1)]
                         for sign in (-1, +1))
            conductance = conductances[conductances[:, 0] == code]
            if conductance.shape[0] != 3:
                raise BenchError(f"output conductance steps at code {code}: {conductance.shape[0]} lines, "
                                 "3 expected")
            g_low, g_centre, g_high = conductance[np.argsort(conductance[:, 1]), 2]
            slope, bend = model.slope_and_bend(g_centre, G_OUT_STEP_V, g_low, g_high)
            self.sensitivity[code] = model.fit_common_mode_gain(
                self.gm[code], CM_STEP_V, low[0], high[0], low[1], high[1])._replace(
                    conductance=slope, conductance_bend=bend)
            v, current = inside[:, 1], inside[:, 2]
            self.odds[code] = model.fit_odd(v, current)
            self.junctions[code] = model.fit_junction(v, np.maximum(inside[:, 3], inside[:, 4]))

            drive_in = measure.read_wrdata(run / f"ac_in_code{code}", "c" * (9 + len(model.CAPACITOR_SIDES_UM)))
            drive_out = measure.read_wrdata(run / f"ac_out_code{code}", "cccc")
            f = drive_in.scale
            ip, in_, op, on, negp, negn, offp, offn, well, *caps = drive_in.vectors
            h11 = -(ip - in_) / 2
            h21 = (op - on) / 2
            ip2, in2, op2, on2 = drive_out.vectors
            h12 = -(ip2 - in2) / 2
            h22 = (op2 - on2) / 2
            self.f = f
            self.ports[code] = model.fit_two_port(f, h11, h12, h21, h22, mode()["cutoff_hz"])
            at = int(np.argmin(np.abs(np.log(f / mode()["cutoff_hz"]))))
            w = 2 * np.pi * f[at]
            y_neg = -(negp - negn) / 2
            y_off = -(offp - offn) / 2
            c = [-(cap[at]).imag / w for cap in caps]
            self.passives[code] = model.Passives(
                c1=c[0], c_l=c[1], c_lg=c[2], c2=c[3], c3=c[4], c_well=-well[at].imag / w,
                g_neg=float(y_neg[0].real), c_neg=float(y_neg[at].imag / w),
                g_neg_off=float(y_off[0].real), c_neg_off=float(y_off[at].imag / w))
            noise = measure.read_wrdata(run / f"noise_code{code}", "r")
            if not np.allclose(noise.scale, f):
                raise BenchError(f"noise_code{code}: frequencies differ from the AC's")
            self.noise[code] = noise.vectors[0]

    # Linear interpolation between the characterised codes
    def between(self, code):
        known = np.array(CHARACTERISED)
        i = int(np.clip(np.searchsorted(known, code) - 1, 0, len(known) - 2))
        low, high = known[i], known[i + 1]
        return low, high, (code - low) / (high - low)

    def blend(self, table, code):
        low, high, t = self.between(code)
        a, b = table[low], table[high]
        if isinstance(a, tuple):
            return type(a)(*[(1 - t) * x + t * y for x, y in zip(a, b)])
        return (1 - t) * a + t * b


# ------------------------------------------------------------------------------
# Fit and compare
# ------------------------------------------------------------------------------
def parse_g_sc(output):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith("g_sc =")]
    if len(values) != 1:
        raise BenchError("switched-capacitor deck printed no single g_sc")
    return float(values[0])


def parse_hold(output):
    """The switched capacitors' conductance as the hold capacitor loads them:
    the source's current over the reference and the hold voltage at the
    strobe. The mean hold voltage is taken from its value at the strobe."""
    found = rows(output, "hold_row", 3)
    if found.shape[0] != 1:
        raise BenchError(f"hold deck printed {found.shape[0]} hold_row lines, one expected")
    current, vo_strobe, vo_mean = found[0]
    return model.Hold(g_sc=current / (model.REFERENCE_V + vo_strobe), mean_vo=vo_mean - vo_strobe)


class Fitted:
    """The model at one corner, with its parameters from the cell deck. It
    keeps the mode it was fitted in, because the yield fits both."""

    def __init__(self, cells, g_sc, hold, temp):
        self.cells, self.g_sc, self.temp = cells, g_sc, temp
        self.full, self.mode = not BW, mode()
        self.source_to_drain = cells.tail - cells.drain
        self.law = model.fit_gain_law(cells.codes, cells.gm, cells.v_fwd, self.source_to_drain)
        self.gm_law = np.asarray(model.gm_law(self.law, cells.codes, cells.v_fwd, self.source_to_drain))
        self.law_error_pct = 100 * (self.gm_law / cells.gm - 1)
        self.replica_model = np.array([self.replica_at_vcm(c) for c in cells.codes])
        self.replica_error_pct = 100 * (self.replica_model / cells.replica - 1)
        self.hold = hold
        self.balance = model.balance_code(self.replica_current, self.hold.g_sc)
        self.code = model.calibrated_code(self.balance)
        self.margin = model.saturation_margin(self.law, cells.codes, self.source_to_drain)
        kept = np.flatnonzero(self.margin >= model.MARGIN_LIMIT_V)
        self.margin_top_code = int(kept[-1]) if kept.size else -1

    def search(self):
        return model.search(lambda code, chop: self.replica_current(code), self.hold.g_sc)

    def odd(self, code):
        return self.cells.blend(self.cells.odds, code)

    def replica_current(self, code, errors=(0.0,) * model.REPLICA_OTAS,
                        offsets=(0.0,) * model.REPLICA_OTAS, chop=+1):
        """The replica on the hold nodes, at its balance."""
        return model.replica_current(self.gm_law[int(code)], self.odd(code),
                                     self.cells.blend(self.cells.sensitivity, code),
                                     self.hold_cm(code), self.cells.blend(self.cells.ports, code).g_out,
                                     self.hold.mean_vo, errors, offsets, chop)

    def replica_at_vcm(self, code):
        """The replica with its outputs held at vcm, as the cell deck runs it."""
        return model.replica_current(self.gm_law[int(code)], self.odd(code),
                                     self.cells.blend(self.cells.sensitivity, code))

    def hold_cm(self, code):
        """The hold nodes sit where the replica's two OTAs, sensing them, put
        their common mode."""
        return float(self.cells.cm_hold[int(code)])

    def node_shift(self, code):
        return {model.INPUT: 0.0, model.V1: self.cells.cm_term[code],
                model.VL: self.cells.cm_gyrator[code], model.V3: self.cells.cm_term[code]}

    def ladder(self, code):
        port = self.cells.blend(self.cells.ports, code)._replace(gm=float(self.gm_law[code]))
        sensitivity = self.cells.blend(self.cells.sensitivity, code)
        otas = model.ladder_otas(port, sensitivity, self.node_shift(code))
        passives = self.cells.blend(self.cells.passives, code)
        return model.Ladder(otas, port, passives, full=self.full)

    def balance_cutoff_hz(self):
        """Cut-off at the balance itself, between the two codes that bracket
        it. The search ends on one of them, and which one turns on offsets
        of a tenth of a code that the model does not resolve."""
        low = int(min(math.floor(self.balance), model.TOP_CODE - 1))
        fraction = self.balance - low
        below, above = (model.cutoff_hz(self.ladder(c)) for c in (low, low + 1))
        return below + fraction * (above - below)

    def noise_uvrms(self, code):
        f = self.cells.f
        density = self.cells.blend(self.cells.noise, code)
        out = model.output_noise_density(self.ladder(code), f, density, self.temp)
        return measure.noise_uvrms(f, out, *self.mode["noise_hz"])

    def thd_db(self, code, amplitude):
        odds = (self.odd(code),) * len(model.OTAS)
        return model.thd_db(self.ladder(code), odds, self.mode["tone_hz"], amplitude)

    def junction_fwd_v(self, code, amplitude):
        swing = model.largest_input_amplitude(self.ladder(code), self.mode["tone_hz"], amplitude)
        return float(model.junction_forward(self.cells.blend(self.cells.junctions, code), swing))


def fit(header, netlist, run, vdd, temp):
    """Runs the cell, node, switched-capacitor and hold decks and fits the
    model."""
    cells = Characterised(run, ngspice(run, "cells", cells_deck(header, netlist, vdd)),
                          ngspice(run, "nodes", node_deck(header, netlist, vdd)))
    g_sc = parse_g_sc(ngspice(run, "sc", sc_deck(header, netlist, vdd)))
    hold = ngspice(run, "hold", hold_deck(header, netlist, vdd, g_sc * model.REFERENCE_V))
    return Fitted(cells, g_sc, parse_hold(hold), temp)


def report(fitted):
    """The fitted parameters and their residuals, as notes."""
    law, cells = fitted.law, fitted.cells
    worst = int(np.argmax(np.abs(fitted.law_error_pct)))
    print(f"note: gain-factor law k = {law.k * 1e6:.3f} uS, ic20 = {law.ic20:.3f}, "
          f"gamma = {law.gamma:.3f} V^0.5, DAC base {law.base:.2f} codes, "
          f"Vdsat20 = {law.vdsat20 * 1e3:.0f} mV, phi = {law.phi} V (held)")
    print(f"note: law residual over codes 0 to 63: rms {np.sqrt(np.mean(fitted.law_error_pct ** 2)):.3f}%, "
          f"worst {fitted.law_error_pct[worst]:+.3f}% at code {worst}")
    worst = int(np.argmax(np.abs(fitted.replica_error_pct)))
    print(f"note: replica pair's current from law, cubic and input common mode against its own op: "
          f"worst {fitted.replica_error_pct[worst]:+.3f}% at code {worst}")
    print("note: code  Gm_uS  k3_per_V2  tau_ns  A0_dB  Cin_fF  Cout_fF  v_fwd0_mV  "
          "junction_a1  cm_out_per_V  cm_in_per_V  cm_in_per_V2  gout_cm_per_V  gout_cm_per_V2  "
          "node_cm_mV  vl_cm_mV  hold_cm_mV")
    for code in CHARACTERISED:
        odd, port, junction = cells.odds[code], cells.ports[code], cells.junctions[code]
        print(f"note: {code:4d}  {cells.gm[code] * 1e6:5.2f}  {odd.g3 / odd.g1:9.4f}  "
              f"{port.tau * 1e9:6.2f}  {measure.db(model.dc_gain(port)):5.2f}  {port.c_in * 1e15:6.1f}  "
              f"{port.c_out * 1e15:7.1f}  {junction.v0 * 1e3:9.1f}  {junction.a1:11.3f}  "
              f"{cells.sensitivity[code].output:12.3f}  {cells.sensitivity[code].input:11.3f}  "
              f"{cells.sensitivity[code].input_bend:12.3f}  {cells.sensitivity[code].conductance:13.2f}  "
              f"{cells.sensitivity[code].conductance_bend:14.0f}  "
              f"{cells.cm_term[code] * 1e3:10.1f}  {cells.cm_gyrator[code] * 1e3:8.1f}  "
              f"{cells.cm_hold[code] * 1e3:10.1f}")
    p = cells.passives[model.RESET_CODE if model.RESET_CODE in cells.passives else CHARACTERISED[0]]
    print(f"note: C1 half {p.c1 * 1e12:.3f} pF, C_L half {p.c_l * 1e12:.3f} pF, C_L ground "
          f"{p.c_lg * 1e12:.3f} pF, C2 {p.c2 * 1e12:.3f} pF, well {p.c_well * 1e15:.1f} fF, "
          f"gneg {p.g_neg * 1e6:.3f} uS on, {p.g_neg_off * 1e9:.3f} nS and {p.c_neg_off * 1e15:.2f} fF off, "
          f"G_sc {fitted.g_sc * 1e6:.3f} uS (C_sc {fitted.g_sc / model.CLOCK_HZ * 1e12:.3f} pF)")
    print(f"note: against the hold capacitor G_sc is {fitted.hold.g_sc * 1e6:.3f} uS "
          f"({100 * (fitted.hold.g_sc / fitted.g_sc - 1):+.3f}%), and the hold voltage's mean lies "
          f"{fitted.hold.mean_vo * 1e3:.2f} mV above its value at the strobe")


def records(fitted):
    """Records too long for the chip bench, from the model: the search's
    trials and THD against the tone's amplitude."""
    code, (code_a, code_b), trials = fitted.search()
    print(f"note: search through the model: pass A {code_a}, pass B {code_b}, code {code}")
    at = fitted.code
    sensitivity = fitted.cells.blend(fitted.cells.sensitivity, at)
    half = model.REPLICA_DRIVE_V / 2
    terms = (("input common mode, both OTAs", sensitivity.input_bend * half ** 2),
             ("hold nodes' common mode", model.common_mode_factor(sensitivity, fitted.hold_cm(at), 0.0) - 1),
             ("output conductance on the mean hold voltage",
              -model.REPLICA_OTAS * fitted.hold.mean_vo / fitted.replica_current(at)
              * model.g_out_at_common_mode(fitted.cells.blend(fitted.cells.ports, at).g_out, sensitivity,
                                           fitted.hold_cm(at))))
    print(f"note: replica's current at code {at}, parts beyond its DC Gm at vcm: "
          + ", ".join(f"{name} {100 * value:+.3f}%" for name, value in terms))
    print("note: trial  replica_uA  capacitors_uA  kept")
    for trial, excess, kept in trials:
        reference = fitted.hold.g_sc * model.REFERENCE_V
        print(f"note: {trial:5d}  {(excess + reference) * 1e6:10.4f}  {reference * 1e6:13.4f}  "
              f"{'yes' if kept else 'no'}")
    print("note: tone_mVpp  thd_dB  largest_OTA_input_mV  junction_fwd_mV  (model, code "
          f"{fitted.code}, {fitted.mode['tone_hz'] / 1e3:g} kHz)")
    for vpp in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6):
        swing = model.largest_input_amplitude(fitted.ladder(fitted.code), fitted.mode["tone_hz"], vpp / 2)
        print(f"note: {vpp * 1e3:9.0f}  {fitted.thd_db(fitted.code, vpp / 2):6.2f}  "
              f"{swing * 1e3:20.1f}  {fitted.junction_fwd_v(fitted.code, vpp / 2) * 1e3:15.1f}")


def main():
    global BW
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--rescap", choices=["typical", "high", "low"],
                        help="res and cap corner; default as scripts/header.sh")
    parser.add_argument("--bw", action="store_true", help="the 500 kHz mode, full low")
    args = parser.parse_args()
    BW = args.bw
    if "SIGNOFF_DIR" in os.environ:
        header, netlist, run, vdd, temp = signoff_setup()
    else:
        header, netlist, run, vdd, temp = local_setup(args)

    fitted = fit(header, netlist, run, vdd, temp)
    report(fitted)
    records(fitted)

    codes = sorted(set(COMPARED) | {fitted.code})
    ngspice(run, "filter", filter_deck(header, netlist, vdd, codes))
    figures = []
    for code in codes:
        data = measure.read_wrdata(run / f"filter_code{code}", "c")
        fc_transistors = measure.cutoff_hz(data.scale, measure.db(data.vectors[0]))
        fc_model = model.cutoff_hz(fitted.ladder(code), data.scale)
        agree = 100 * (fc_model / fc_transistors - 1)
        print(f"note: code {code}: cut-off {fc_model / 1e3:.2f} kHz by the model, "
              f"{fc_transistors / 1e3:.2f} kHz by the transistors")
        figures.append(("fc_agree_pct", agree))

    tone = chip.TONE_VPP / 2
    nominal = mode()["cutoff_hz"]
    figures += [
        ("model_code", fitted.code),
        ("model_balance_code", fitted.balance),
        ("model_fc_error_pct", 100 * (model.cutoff_hz(fitted.ladder(fitted.code)) / nominal - 1)),
        ("model_fc_balance_error_pct", 100 * (fitted.balance_cutoff_hz() / nominal - 1)),
        ("model_fc_uncal_error_pct", 100 * (model.cutoff_hz(fitted.ladder(model.RESET_CODE)) / nominal - 1)),
        ("model_thd_db", fitted.thd_db(fitted.code, tone)),
        ("model_junction_fwd_v", fitted.junction_fwd_v(fitted.code, tone)),
        ("model_noise_uvrms", fitted.noise_uvrms(fitted.code)),
        ("model_gm_code63_us", fitted.gm_law[model.TOP_CODE] * 1e6),
        ("model_margin_code63_mv", fitted.margin[model.TOP_CODE] * 1e3),
        ("model_margin_top_code", fitted.margin_top_code),
        ("law_rms_pct", float(np.sqrt(np.mean(fitted.law_error_pct ** 2)))),
        ("g_sc_us", fitted.g_sc * 1e6),
        ("g_sc_hold_us", fitted.hold.g_sc * 1e6),
    ]
    print("note: every model_ figure is from the model, fitted at this corner; fc_agree_pct "
          "compares it with a transistor AC of the filter, extracted OTA where signoff gives it")
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
