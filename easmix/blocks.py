# ----------------------------------------------------------------------------
# blocks.py  Block simulations that set the model's parameters
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess

import numpy as np

from easmix import measure, noise, two_tone
from easmix.measure import MeasureError

CODES = 16
LOOP_CODES = (0, 15)               # the trim ends, as the noise and loop rows
LOOP_SWEEP = "dec 10 10 1g"
TAIL_STEP = 5e-3                   # tail gate step for gm_tail
PAIR_SPAN = 10e-3                  # RF gate sweep for gm, differential, each way
PAIR_STEP = 5e-3
IIP3_CODE = 8
IIP3_SPAN = 0.3
IIP3_STEP = 5e-3
LO_FULL = 1.0                      # LO gate difference that switches the quad fully
SWITCH_STEP = 10e-3                # LO gate sweep step, differential
NUDGE = 2e-3                       # RF and IF offsets for the switching curves
SERVO_GAIN = 1e5                   # V/A, tail gate against IF pin current

F_RF = 2.43e9
F_IF = 30e6
F_LO = 2.4e9
DYNAMIC_CODES = (0, 8, 12, 14, 15)
DYNAMIC_RF = 10e-3                 # V, differential source EMF
DYNAMIC_PERIODS = 7                # LO periods, the IF load settles in the first five
DYNAMIC_STEP = 4e-12


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def start_ngspice(folder, deck_name, text):
    """Start one batch deck in the background."""
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, deck_name.replace(".sp", ".log")), "w")
    process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(folder, deck_name, process, log, minutes=20):
    """Wait for a batch run; a non-zero exit or an ngspice error fails."""
    try:
        process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        process.kill()
        raise MeasureError(f"{deck_name} ran past {minutes} minutes") from error
    finally:
        log.close()
    with open(os.path.join(folder, deck_name.replace(".sp", ".log"))) as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if re.match(r"\s*error", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "no such vector" in line]
    if process.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {process.returncode}"
        raise MeasureError(f"{deck_name}: {detail}")
    return lines


def run_ngspice(folder, deck_name, text, minutes=20):
    process, log = start_ngspice(folder, deck_name, text)
    return finish_ngspice(folder, deck_name, process, log, minutes)


def echoed(lines, prefix):
    """Values echoed as 'prefix_code = a b c', as {code: [a, b, c]}."""
    found = {}
    pattern = re.compile(rf"^{prefix}_(\d+) = (.*)$")
    for line in lines:
        match = pattern.match(line.strip().strip('"'))
        if match:
            try:
                found[int(match.group(1))] = [float(field) for field in match.group(2).split()]
            except ValueError as error:
                raise MeasureError(f"garbled line '{line.strip()}'") from error
    return found


def echoed_all(lines, prefix, codes, count):
    found = echoed(lines, prefix)
    for code in codes:
        if len(found.get(code, [])) != count:
            raise MeasureError(f"no {prefix} figures for code {code}")
    return found


def gain_bench_params(root):
    """The gain bench's .param line, so the blocks see the same bench."""
    path = os.path.join(root, "benches", "gain.sp")
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.startswith(".param ")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != 1:
        raise MeasureError(f"{path} holds {len(lines)} .param lines, expected one")
    values = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    if "lo_amp" not in values:
        raise MeasureError(f"{path} sets no lo_amp")
    return lines[0].strip(), float(values["lo_amp"])


def trim_lines(vdd, code):
    return "\n".join(f"alter @vtrim{bit}[pwl] = [ 0 {vdd * ((code >> bit) & 1):g} ]"
                     for bit in range(4))


# ----------------------------------------------------------------------------
# DAC taps and gate biases
# ----------------------------------------------------------------------------

BIAS_DECK = """\
* easmix model block run, DAC taps and gate biases
.include {header}
.include {netlist}
{params}
.include {root}/benches/drive.spice

vena    ena   0  {vdd}
venb    enb   0  0
{selects}
xbias   vdd 0 iref ena enb nbias pbias vb_rf vb_lo tgp wake easmix_bias
xdac    vdd 0 {select_nets} ena vref easmix_dac

* The IF loads have no dc path without the core
rifp    ifp   0  1meg
rifn    ifn   0  1meg

.control
set num_threads=1
{runs}
quit
.endc
.end
"""

BIAS_RUN = """\
{select}
op
let bias_values = vector(3)
let bias_values[0] = v(vref)
let bias_values[1] = v(vb_rf)
let bias_values[2] = v(vb_lo)
echo "bias_{code} = $&bias_values"
"""


def bias_deck(root, header, netlist, params, vdd):
    selects = "\n".join(f"vsel{code:<3d} sel{code:<3d} 0  0" for code in range(CODES))
    nets = " ".join(f"sel{code}" for code in range(CODES))
    runs = []
    for code in range(CODES):
        select = "\n".join(f"alter vsel{other} dc = {vdd if other == code else 0:g}"
                           for other in range(CODES))
        runs.append(BIAS_RUN.format(code=code, select=select))
    return BIAS_DECK.format(header=header, netlist=netlist, root=root, params=params, vdd=vdd,
                            selects=selects, select_nets=nets, runs="\n".join(runs))


def bias_blocks(lines):
    values = echoed_all(lines, "bias", range(CODES), 3)
    return {code: dict(zip(("vref", "vb_rf", "vb_lo"), values[code])) for code in range(CODES)}


# ----------------------------------------------------------------------------
# Loop opened at the tail gate, at the trim ends
# ----------------------------------------------------------------------------

LOOP_DECK = """\
* easmix model block run, loop opened at the tail gate
.include {header}
.include {netlist}
.include {root}/build/spice/easmix_open.spice
{params}
.include {root}/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 tga tg easmix_open

* The break is a dc short for the operating point. Opened, the inductor
* frees TGA and the capacitor ties TG to the injection source.
lbreak  tga   tg     1p
chold   tg    tgac   1e-18
vtgac   tgac  0      dc 0 ac 0
iifp    0     ifp    dc 0 ac 0
iifn    0     ifn    dc 0 ac 0
bcm     cm    0      v=(v(ifp)+v(ifn))/2

.control
set num_threads=1
set wr_singlescale
set filetype=ascii
{runs}
quit
.endc
.end
"""

LOOP_RUN = """\
{trim}
alter lbreak = 1p
alter chold = 1e-18
op
let op_values = vector(3)
let op_values[0] = v(tg)
let op_values[1] = v(cm) - v(xdut.vref)
let op_values[2] = -i(vdd)
echo "op_{code} = $&op_values"
alter lbreak = 1e9
alter chold = 1e3
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0

* At LO balance the RF, LO and IF differentials do not couple, by the
* quad's symmetry, so RF and LO share one run.
alter @vrfp[acmag] = 1
alter @vrfn[acmag] = 1
alter @vrfn[acphase] = 180
alter @vlop[acmag] = 1
alter @vlon[acmag] = 1
alter @vlon[acphase] = 180
ac lin 1 {f_rf} {f_rf}
let rf_ratio = mag(v(xdut.rfgp) - v(xdut.rfgn)) / mag(v(rfp) - v(rfn))
let lo_ratio = mag(v(xdut.logp) - v(xdut.logn))
let emf_ratio = mag(v(xdut.rfgp) - v(xdut.rfgn)) / mag(v(rf_sp) - v(rf_sn))
echo "rf_{code} = $&rf_ratio $&lo_ratio $&emf_ratio"
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @vlop[acmag] = 0
alter @vlon[acmag] = 0

* IF admittance of one side, LO at balance
alter @iifp[acmag] = 1
alter @iifn[acmag] = 1
alter @iifn[acphase] = 180
ac lin 1 {f_if} {f_if}
let y_if = 2 / (v(ifp) - v(ifn))
let y_values = vector(2)
let y_values[0] = real(y_if)
let y_values[1] = imag(y_if)
echo "if_{code} = $&y_values"
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0

* loop stages, injected at TG
alter @vtgac[acmag] = 1
ac {sweep}
let stage_sense = v(xdut.vsp) - v(xdut.vrp)
let stage_amp = v(tga)
let stage_cm = v(cm)
wrdata loop_{code}.dat stage_sense stage_amp stage_cm
alter @vtgac[acmag] = 0

* open-loop noise at 10 kHz: output common mode, amplifier input, amplifier output
noise v(cm) vrfp lin 1 10k 10k 1
write noise_cm_{code}.raw
noise v(xdut.vsp,xdut.vrp) vrfp lin 1 10k 10k 1
write noise_sense_{code}.raw
noise v(tga) vrfp lin 1 10k 10k 1
write noise_amp_{code}.raw
"""


def loop_deck(root, header, netlist, params, vdd):
    runs = [LOOP_RUN.format(code=code, trim=trim_lines(vdd, code), sweep=LOOP_SWEEP,
                            f_rf=F_RF, f_if=F_IF) for code in LOOP_CODES]
    return LOOP_DECK.format(header=header, netlist=netlist, root=root, params=params,
                            runs="\n".join(runs))


def loop_blocks(folder, lines):
    ops = echoed_all(lines, "op", LOOP_CODES, 3)
    rfs = echoed_all(lines, "rf", LOOP_CODES, 3)
    ifs = echoed_all(lines, "if", LOOP_CODES, 2)
    points = {}
    for code in LOOP_CODES:
        tg, cm_error, supply_current = ops[code]
        frequency, (sense, amp, common) = measure.read_complex(
            os.path.join(folder, f"loop_{code}.dat"), 3)
        point = {
            "tg": tg, "cm_error": cm_error, "supply_current": supply_current,
            "rf_ratio": rfs[code][0], "lo_ratio": rfs[code][1], "emf_ratio": rfs[code][2],
            "y_if": ifs[code],
            "loop_frequency": frequency.tolist(),
            "stage_sense": [[value.real, value.imag] for value in sense],
            "stage_amp": [[value.real, value.imag] for value in amp],
            "stage_cm": [[value.real, value.imag] for value in common],
            "noise": {},
        }
        for output in ("cm", "sense", "amp"):
            vectors = noise.read_raw_point(os.path.join(folder, f"noise_{output}_{code}.raw"))
            point["noise"][output] = {"total": vectors["onoise_spectrum"],
                                      "paths": noise.path_noise(vectors)}
        points[code] = point
    return points


# ----------------------------------------------------------------------------
# Gilbert core alone, at each code's operating point
# ----------------------------------------------------------------------------

# The IF pins are held at the code's common-mode target, and a servo sets the
# tail gate where the pins draw no current, as the loop does. The servo is
# then frozen for the sweeps.
CORE_DECK = """\
* easmix model block run, Gilbert core alone at each code's operating point
.include {header}
.include {netlist}

vddc    vddc   0      {vdd}
vssc    vssc   0      0
vtgfix  tgfix  0      {tg_start:g}
vservo  servo  0      1
vifc    ifc    0      0
vifd    ifd    0      0
vblo    vblo   0      0
vbrf    vbrf   0      0
vlox    lox    0      0
vrfd    rfd    0      0
bifp    ifpx   0      v=v(ifc)+v(ifd)/2
bifn    ifnx   0      v=v(ifc)-v(ifd)/2
vifp    ifp    ifpx   0
vifn    ifn    ifnx   0
btg     tg     0      v=max(0,min({vdd:g},v(tgfix)+v(servo)*{servo_gain:g}*(i(vifp)+i(vifn))))
blogp   logp   0      v=v(vblo)+v(lox)/2
blogn   logn   0      v=v(vblo)-v(lox)/2
brfgp   rfgp   0      v=v(vbrf)+v(rfd)/2
brfgn   rfgn   0      v=v(vbrf)-v(rfd)/2

xcore vddc vssc rfgp rfgn logp logn ifp ifn cms tg easmix_core

.control
set num_threads=1
set wr_singlescale
{runs}
quit
.endc
.end
"""

# The servo starts from the last code's gate, mid-supply at first, and runs
# twice, so the pins are left with a few nA.
SERVO = """\
op
let tg_op = v(tg)
set tg_value = "$&tg_op"
alter vtgfix dc = $tg_value
op
let tg_op = v(tg)
set tg_value = "$&tg_op"
alter vtgfix dc = $tg_value"""

# i(vifp) - i(vifn) is the differential current into the core's IF pins.
CORE_RUN = """\
alter vservo dc = 1
alter vifc dc = {cm:.6f}
alter vifd dc = 0
alter vblo dc = {vb_lo:.6f}
alter vbrf dc = {vb_rf:.6f}
alter vlox dc = 0
alter vrfd dc = 0
{servo}
alter vservo dc = 0
op
let core_values = vector(4)
let core_values[0] = v(tg)
let core_values[1] = -i(vddc)
let core_values[2] = i(vssc)
let core_values[3] = i(vifp) + i(vifn)
echo "core_{code} = $&core_values"

let tg_low = $tg_value - {tail_step:g}
let tg_high = $tg_value + {tail_step:g}
dc vtgfix $&tg_low $&tg_high {tail_step:g}
wrdata tail_{code}.dat i(vssc)
alter vtgfix dc = $tg_value

alter vlox dc = {lo_full:g}
dc vrfd {pair_low:g} {pair_high:g} {pair_step:g}
let pair_current = i(vifp) - i(vifn)
wrdata pair_{code}.dat pair_current

* x from 0 to past the LO peak, mirrored in the model since h(-x) = -h(x)
dc vlox 0 {x_span:.6f} {x_step:g}
let base_current = i(vifp) - i(vifn)
wrdata switch_base_{code}.dat base_current
alter vrfd dc = {nudge:g}
dc vlox 0 {x_span:.6f} {x_step:g}
let rf_current = i(vifp) - i(vifn)
wrdata switch_rf_{code}.dat rf_current
alter vrfd dc = 0
alter vifd dc = {nudge:g}
dc vlox 0 {x_span:.6f} {x_step:g}
let if_current = i(vifp) - i(vifn)
wrdata switch_if_{code}.dat if_current
alter vifd dc = 0
"""

# ----------------------------------------------------------------------------
# Core behind its input network, LO and RF from the bench's sources
# ----------------------------------------------------------------------------

# The core's conversion at 2.4 GHz into its own IF load, with the gates
# driven through the coupling networks from the bench's sources. A servo sets
# the tail gate with the IF pins held at the code's target, then the pins are
# let go. RF at the LO frequency converts to dc, so a few LO periods give the
# conversion in phase and in quadrature, less the LO's own offset.
SWITCHING_DECK = """\
* easmix model block run, core behind its input network at 2.4 GHz
.include {header}
.include {netlist}
{params}
.include {root}/benches/drive.spice

vssc    vssc   0      0
vtgfix  tgfix  0      {tg_start:g}
vservo  servo  0      1
vifc    ifc    0      0
vblo    vblo   0      0
vbrf    vbrf   0      0
vifp    ifh    ifc    0
vifn    ifk    ifc    0
rholdp  ifp    ifh    1e-3
rholdn  ifn    ifk    1e-3
btg     tg     0      v=max(0,min({vdd:g},v(tgfix)+v(servo)*{servo_gain:g}*(i(vifp)+i(vifn))))

xinput  rfp rfn lop lon rfgp rfgn logp logn vbrf vblo 0 easmix_input
xcore   vdd vssc rfgp rfgn logp logn ifp ifn cms tg easmix_core
{extra}
.control
set num_threads=1
set wr_singlescale
{runs}
quit
.endc
.end
"""

SWITCHING_RUN = """\
alter rholdp = 1e-3
alter rholdn = 1e-3
alter vservo dc = 1
alter vifc dc = {cm:.6f}
alter vblo dc = {vb_lo:.6f}
alter vbrf dc = {vb_rf:.6f}
{servo}
alter vservo dc = 0
op
let held_values = vector(3)
let held_values[0] = v(tg)
let held_values[1] = i(vifp) + i(vifn)
let held_values[2] = (v(ifp) + v(ifn)) / 2
echo "held_{code} = $&held_values"
alter rholdp = 1e12
alter rholdn = 1e12
{phases}
"""

PHASE_RUN = """\
alter @vrfp[sin] = [ 0 {rf_emf:g} {f_lo:g} 0 0 {phase} ]
alter @vrfn[sin] = [ 0 {rf_emf:g} {f_lo:g} 0 0 {phase_n} ]
tran {tran_step:g} {tran_stop:g} 0 {tran_step:g}
let if_pins = v(ifp) - v(ifn)
let rf_pins = v(rfp) - v(rfn)
wrdata switching_{name}_{code}.dat if_pins rf_pins
"""


def switching_deck(root, header, netlist, params, vdd, biases):
    runs = []
    for code in DYNAMIC_CODES:
        bias = biases[code]
        phases = "".join(PHASE_RUN.format(
            name=name, code=code, rf_emf=emf, phase=phase, phase_n=phase + 180, f_lo=F_LO,
            tran_step=DYNAMIC_STEP, tran_stop=DYNAMIC_PERIODS / F_LO)
            for name, emf, phase in (("base", 0, 0), ("cos", DYNAMIC_RF / 2, 0),
                                     ("sin", DYNAMIC_RF / 2, 90)))
        runs.append(SWITCHING_RUN.format(
            code=code, servo=SERVO, cm=bias["vref"], vb_lo=bias["vb_lo"], vb_rf=bias["vb_rf"],
            phases=phases))
    return SWITCHING_DECK.format(header=header, netlist=netlist, root=root, params=params,
                                 servo_gain=SERVO_GAIN, vdd=vdd, tg_start=vdd / 2, extra="",
                                 runs="\n".join(runs))


def dynamic_run(path, base=None):
    """Mean IF voltage over the last two of the LO periods, and the RF
    amplitude at the pins over the last one. The LO reaches the RF pins at
    the same frequency, so a run less the base run gives the RF alone."""
    time, (if_pins, rf_pins) = measure.read_real(path, 2)
    period = 1 / F_LO
    stop = time[-1]
    if stop < DYNAMIC_PERIODS * period * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {stop:g} s, before {DYNAMIC_PERIODS} LO periods")
    if base is not None:
        base_time, base_rf = base
        rf_pins = rf_pins - np.interp(time, base_time, base_rf)
    mean = measure.average(time, if_pins, stop - 2 * period, stop)
    amplitude = measure.tone_amplitude(time, rf_pins, F_LO, stop - period, stop, points=2000)
    return mean, amplitude, (time, rf_pins)


SERVO_RESIDUE = 1e-3               # pin current against the load current


def check_servo(code, tg, pin_current, load_current, vdd):
    if not 0 < tg < vdd or abs(pin_current) > SERVO_RESIDUE * abs(load_current):
        raise MeasureError(f"the tail gate servo of code {code} did not settle "
                           f"(TG {tg:.4g} V, {pin_current:.3g} A at the IF pins)")


def switching_blocks(folder, lines, vdd, loads):
    """Conversion gain from the RF pins to a dc IF, at each of DYNAMIC_CODES."""
    held = echoed_all(lines, "held", DYNAMIC_CODES, 3)
    found = {}
    for code in DYNAMIC_CODES:
        check_servo(code, held[code][0], held[code][1], loads[code], vdd)
        base, _, base_rf = dynamic_run(os.path.join(folder, f"switching_base_{code}.dat"))
        in_phase, rf_cos, _ = dynamic_run(os.path.join(folder, f"switching_cos_{code}.dat"), base_rf)
        quadrature, rf_sin, _ = dynamic_run(os.path.join(folder, f"switching_sin_{code}.dat"), base_rf)
        if min(rf_cos, rf_sin) <= 0:
            raise MeasureError(f"no RF at the pins in the switching run of code {code}")
        found[code] = math.hypot(in_phase - base, quadrature - base) / ((rf_cos + rf_sin) / 2)
    return found


# ----------------------------------------------------------------------------
# Two tones into the core behind its input network
# ----------------------------------------------------------------------------

# The switching block's circuit and servo at the intercept's code, with two
# RF tones in place of one. The pair's cubic from a dc sweep misses the
# quad's own odd-order terms, so this run sets the intercept's dynamic factor.
TWO_TONE_DBM = -30.0               # a tone, available from the 100 ohm source

SECOND_TONE = """
* Second tone, each side's 50 ohm source in Norton form across the first's
vtonep  tone_sp 0      dc 0 sin(0 0 {f_second:g} 0 0 0)
vtonen  tone_sn 0      dc 0 sin(0 0 {f_second:g} 0 0 180)
gtonep  0       rfp    tone_sp 0 20m
gtonen  0       rfn    tone_sn 0 20m
.options klu
"""

TWO_TONE_TRAN = """\
save v(ifp) v(ifn) v(rf_sp) v(rf_sn) v(tone_sp) v(tone_sn)
alter @vrfp[sin] = [ 0 {side:g} {f_first:g} 0 0 0 ]
alter @vrfn[sin] = [ 0 {side:g} {f_first:g} 0 0 180 ]
alter @vtonep[sin] = [ 0 {side:g} {f_second:g} 0 0 0 ]
alter @vtonen[sin] = [ 0 {side:g} {f_second:g} 0 0 180 ]
tran {step:g} {stop:g} 0 {step:g}
let if_pins = v(ifp) - v(ifn)
let first_emf = v(rf_sp) - v(rf_sn)
let second_emf = v(tone_sp) - v(tone_sn)
wrdata two_tone_{code}.dat if_pins first_emf second_emf
"""


def two_tone_deck(root, header, netlist, params, vdd, biases):
    bias = biases[IIP3_CODE]
    first, second = two_tone.TONES
    side = measure.emf_for_dbm(TWO_TONE_DBM, two_tone.SOURCE_OHMS) / 2
    tran = TWO_TONE_TRAN.format(side=side, f_first=first, f_second=second, step=two_tone.STEP,
                                stop=two_tone.WINDOW[1], code=IIP3_CODE)
    run = SWITCHING_RUN.format(code=IIP3_CODE, servo=SERVO, cm=bias["vref"],
                               vb_lo=bias["vb_lo"], vb_rf=bias["vb_rf"], phases=tran)
    return SWITCHING_DECK.format(header=header, netlist=netlist, root=root, params=params,
                                 servo_gain=SERVO_GAIN, vdd=vdd, tg_start=vdd / 2,
                                 extra=SECOND_TONE.format(f_second=second), runs=run)


def two_tone_block(folder, lines, vdd, load):
    """Tone level, fundamentals and products of the two-tone run."""
    held = echoed_all(lines, "held", [IIP3_CODE], 3)[IIP3_CODE]
    check_servo(IIP3_CODE, held[0], held[1], load, vdd)
    path = os.path.join(folder, f"two_tone_{IIP3_CODE}.dat")
    run = two_tone.read_run(path)
    return {"code": IIP3_CODE, "level_dbm": two_tone.pair_level(run, path),
            "fundamentals": run["fundamentals"], "products": run["products"]}


def core_deck(header, netlist, vdd, biases, lo_amp):
    # The gates never swing more than the source EMF, one side against the other
    x_span = SWITCH_STEP * math.ceil(2 * lo_amp / SWITCH_STEP)
    runs = []
    for code in range(CODES):
        bias = biases[code]
        pair_span = IIP3_SPAN if code == IIP3_CODE else PAIR_SPAN
        pair_step = IIP3_STEP if code == IIP3_CODE else PAIR_STEP
        runs.append(CORE_RUN.format(
            code=code, servo=SERVO, cm=bias["vref"], vb_lo=bias["vb_lo"], vb_rf=bias["vb_rf"],
            tail_step=TAIL_STEP, lo_full=LO_FULL, pair_low=-pair_span, pair_high=pair_span,
            pair_step=pair_step, nudge=NUDGE, x_span=x_span, x_step=SWITCH_STEP))
    return CORE_DECK.format(header=header, netlist=netlist, vdd=vdd, servo_gain=SERVO_GAIN,
                            tg_start=vdd / 2, runs="\n".join(runs))


def core_blocks(folder, lines, vdd):
    values = echoed_all(lines, "core", range(CODES), 4)
    points = {}
    for code in range(CODES):
        tg, load_current, tail_current, pin_current = values[code]
        check_servo(code, tg, pin_current, load_current, vdd)
        gate, (tail,) = measure.read_real(os.path.join(folder, f"tail_{code}.dat"), 1)
        rf, (pair,) = measure.read_real(os.path.join(folder, f"pair_{code}.dat"), 1)
        sweeps = {name: measure.read_real(os.path.join(folder, f"switch_{name}_{code}.dat"), 1)
                  for name in ("base", "rf", "if")}
        lo = sweeps["base"][0]
        for name, (scale, _) in sweeps.items():
            if scale.size != lo.size or np.any(scale != lo):
                raise MeasureError(f"LO sweeps of code {code} differ in their points ({name})")
        base = sweeps["base"][1][0]
        points[code] = {
            "tg": tg, "load_current": load_current, "tail_current": tail_current,
            "pin_current": pin_current,
            "tail_gate": gate.tolist(), "tail_current_sweep": tail.tolist(),
            "pair_voltage": rf.tolist(), "pair_current": pair.tolist(),
            "lo_voltage": lo.tolist(),
            "switch_transconductance": ((sweeps["rf"][1][0] - base) / NUDGE).tolist(),
            "output_conductance": ((sweeps["if"][1][0] - base) / NUDGE).tolist(),
        }
    return points


# ----------------------------------------------------------------------------
# All blocks, in order
# ----------------------------------------------------------------------------

def simulate(root, folder, header, netlist, vdd):
    """Run every block; returns the model's parameter set. Once the biases
    are known, the loop, switching, two-tone and core runs go side by side,
    one thread each."""
    params, lo_amp = gain_bench_params(root)
    biases = bias_blocks(run_ngspice(folder, "model_bias.sp",
                                     bias_deck(root, header, netlist, params, vdd)))
    decks = {
        "model_loop.sp": loop_deck(root, header, netlist, params, vdd),
        "model_switching.sp": switching_deck(root, header, netlist, params, vdd, biases),
        "model_two_tone.sp": two_tone_deck(root, header, netlist, params, vdd, biases),
        "model_core.sp": core_deck(header, netlist, vdd, biases, lo_amp),
    }
    started = {name: start_ngspice(folder, name, text) for name, text in decks.items()}
    lines, failure = {}, None
    for name, (process, log) in started.items():
        try:
            lines[name] = finish_ngspice(folder, name, process, log)
        except MeasureError as error:
            failure = failure or error
    if failure:
        raise failure

    loop_points = loop_blocks(folder, lines["model_loop.sp"])
    core_points = core_blocks(folder, lines["model_core.sp"], vdd)
    loads = {code: core_points[code]["load_current"] for code in DYNAMIC_CODES}
    for code, gain in switching_blocks(folder, lines["model_switching.sp"], vdd, loads).items():
        core_points[code]["dynamic_gain"] = gain
    tones = two_tone_block(folder, lines["model_two_tone.sp"], vdd,
                           core_points[IIP3_CODE]["load_current"])
    return {
        "vdd": vdd,
        "lo_amp": lo_amp,
        "f_if": F_IF,
        "loop_codes": list(LOOP_CODES),
        "loop": [loop_points[code] for code in LOOP_CODES],
        "dynamic_codes": list(DYNAMIC_CODES),
        "two_tone": tones,
        "codes": [dict(biases[code], code=code, **core_points[code]) for code in range(CODES)],
    }
