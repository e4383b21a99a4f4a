# easmix

easmix is a 2.4 GHz double-balanced active mixer hard macro for the low-IF
receiver of a duty-cycled wireless microcontroller, in SKY130 with 1.8 V
devices. A Gilbert cell converts a 2.43 GHz RF input to a 30 MHz IF. Its IF
common mode is held by feedback to the tail gate, which also suppresses the
tail's flicker noise. A 4-bit resistor-string DAC moves the common-mode
target, which trims the conversion gain to 11 ±1 dB. The macro wakes within
2 us of EN rising and draws under 1 uA when off.

## 1. Block diagram

```
            VDD ─┬──────────────┬─ VDD
                 RL             RL                   easmix_dac ─ VREF ─┐
   IFP ──────────┼──┐       ┌───┼────────── IFN      (tapered string,   │
                 │  RS     RS   │                      16 taps)         │
              ┌──┴──┐ └CMS┘ ┌───┴─┐                                     │
  LOP/LON ────┤quad ├───────┤quad ├──  CMS ─► easmix_shift ◄────────────┘
              └──┬──┘       └──┬──┘              │VSP    │VRP
  RFP/RFN ──── RF pair ────────┘                 ▼       ▼
                 │                        easmix_erramp (PMOS-input 5T)
                tail ◄───────── TG ──────────────┘
                 │
  EN, TRIM[3:0] ─► easmix_trim ─► SEL[15:0], ENA, ENB
  IREF ─► easmix_bias ─► NBIAS, PBIAS, VB_RF, VB_LO, TGP, WAKE
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file. The top
level `spice/easmix.spice` wires them and holds the estimated wire loads of
each block that is not drawn yet. The Gilbert core, the error amplifier, the
shift and the DAC are drawn in Magic by one script each in `layout/`, from
the kit's device generators (`make layout`, described in `doc/layout.rst`),
and every bench of both macros simulates their extracted netlists in place
of the schematics. The bias block, the input networks and the trim logic are
simulated from their schematics. The trim logic `rtl/easmix_trim.sv` is
synthesised by Yosys to sky130_fd_sc_hd cells and written as a SPICE
subcircuit, which every bench simulates as transistors.

| Block | Contents |
|---|---|
| easmix_core | Tail, RF pair, LO quad, load and sense resistors (drawn) |
| easmix_input | MIM coupling capacitors and bias resistors for RF and LO |
| easmix_bias | IREF mirror with series switch, NBIAS, PBIAS, VB_RF, VB_LO, TGP preset driver, WAKE pulse and wake boosts |
| easmix_shift | Matched NMOS source followers for the sensed and reference levels (drawn) |
| easmix_erramp | PMOS-input five-transistor amplifier with mirror keepers, compensation of inverted lvt NMOS gates under stacked MIM plates behind nulling resistors, TG clamp and preset switch (drawn) |
| easmix_dac | Tapered res_high_po string, foot switch, low-threshold tap switches (drawn) |
| easmix_trim | One-hot decoder and enable buffers (SystemVerilog) |
| easmix_bias_iq | easmix_bias with its NBIAS and gate-bias wake boosts and its TGP driver sized for two channels, used by easmix_iq |

The quadrature pair easmix_iq (`spice/easmix_iq.spice`) is a second top
level built from the same blocks. Each channel has its own input network,
core, shift and amplifier, so each holds its own IF common mode. The trim
logic, the DAC and the bias block (easmix_bias_iq) are shared, so one trim
code sets both gains.

```
                 LOIP/LOIN
                     │
  RFP/RFN ──┬─► easmix_input ─► easmix_core ──────────────► IFIP/IFIN
            │                    ▲ TGI      │ CMSI
            │              easmix_erramp ◄─ easmix_shift ◄─ VREF
            │
            └─► easmix_input ─► easmix_core ──────────────► IFQP/IFQN
                     │           ▲ TGQ      │ CMSQ
                 LOQP/LOQN  easmix_erramp ◄─ easmix_shift ◄─ VREF

  EN, TRIM[3:0] ─► easmix_trim ─► SEL[15:0] ─► easmix_dac ─► VREF
  IREF ─► easmix_bias_iq ─► NBIAS, PBIAS, VB_RF, VB_LO, TGP, WAKE to both channels
```

## 2. Pins

The macro has these pins. Digital pins are 1.8 V CMOS from the same supply.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF, 2.4 GHz band, AC-coupled on chip |
| LOP, LON | input | LO, differential sine, AC-coupled on chip |
| IFP, IFN | output | IF, each loaded by 0.5 pF |
| IREF | input | bias reference, 10 uA into the pin |
| EN | input | 1 operates, 0 powers down |
| TRIM0 to TRIM3 | input | gain code, 0 lowest gain, 8 mid, 15 highest |

easmix_iq has the supply, IREF, EN and TRIM pins of easmix and the signal
pins below.

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | input | RF to both channels |
| LOIP, LOIN | input | I channel LO |
| LOQP, LOQN | input | Q channel LO, lagging the I channel's by 90 degrees |
| IFIP, IFIN | output | I channel IF, each loaded by 0.5 pF |
| IFQP, IFQN | output | Q channel IF, leading I by 90 degrees with RF above the LO, each loaded by 0.5 pF |

## 3. Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification
with its limit, worst value, corner and source, the main curves, the
power-down and wake-up, the trim procedure, the model and the layout. Every
figure in the tables below comes from the CI sign-off run of commit d573b92
on a clean clone (`signoff run` of every configuration in `signoff/`, empty
HOME). The Source column says which netlists a figure comes from. "Extracted
core and loop" means a run of the whole macro with the Gilbert core, the
error amplifier, the shift and the DAC from their extracted layouts (Magic,
capacitance only, parallel fingers merged), and the bias block, the input
networks and the trim logic from their schematics, the first two with
estimated wire loads. "Extracted amplifier", "extracted shift", "extracted
DAC" and "extracted core" mean a run of that block alone from Magic's
netlist. The model rows come from the Python model, whose parameters come
from block runs made in the same run at the same corner. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, low). The loop, noise, wake, TGP driver and
gain rows also run at 1.62, 1.8 and 1.98 V in each corner, and rows marked
at 1.8 V and 27 C run each process corner there. The table gives the worst
value over every corner, temperature, supply, code and sample that a row
names.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Gain at code 8, tt | 10 to 12 dB | 10.97 dB | tt | extracted core and loop | met |
| Gain at code 8, every corner, -40 to 85 C, 1.62 to 1.98 V | >= 8 dB | 8.57 dB (8.57 to 13.32) | ff_hot, 85 C, 1.62 V | extracted core and loop | met |
| Gain at code 8, 8 mismatch samples | >= 8 dB | 10.93 dB | tt | extracted core and loop | met |
| Gain after the trim search, 1.8 V, 27 C | 10 to 12 dB | 10.89 dB (10.89 to 10.97) | ff_hot | extracted core and loop | met |
| Span from code 8 down to code 0 | >= 2 dB | 2.09 dB | ff_hot | extracted core and loop | met |
| Span from code 8 up to code 15 | >= 2 dB | 1.975 dB (2.001 at tt, 2.019 at ss_cold) | ff_hot | extracted core and loop | missed, pending |
| Largest trim step, 1.8 V, 27 C | <= 0.3 dB | 0.290 dB (0.289 to 0.290) | tt | model | met |
| Common-mode noise reduction at 10 kHz, codes 0 and 15 | >= 20 dB | 20.22 dB (20.22 to 30.18) | ff_hot, code 0, 85 C, 1.62 V | extracted core and loop | met |
| Common-mode noise reduction, code 8, 10 mismatch samples | >= 20 dB | 24.54 dB | tt | extracted core and loop | met |
| Loop phase margin, codes 0 and 15 | >= 50 deg | 60.1 deg | tt, code 15, -40 C, 1.98 V | extracted core and loop | met |
| TGP driver phase margin, WAKE held | >= 50 deg | 97.6 deg | ff_hot, 1.98 V | extracted core and loop | met |
| Wake-up to 10 mV of final, codes 0 and 15 | <= 2 us | 0.60 us | ff_hot, code 15, 1.8 V | extracted core and loop | met |
| Supply power at code 8, LO running | <= 8 mW | 5.07 mW | tt | extracted core and loop | met |
| Power-down current, 1.98 V, 85 C | <= 1 uA | 0.0079 uA | ff_hot | extracted core and loop | met |
| Model against transistors, gain at code 8 | <= 0.5 dB | 0.036 dB (0.006 to 0.036) | ff_hot | model | met |
| IIP3, tt, available from the source (stretch) | >= -15 dBm | -9.2 dBm | tt | model | printed |
| Logic testbench, failed checks | 0 | 0 of 1280 | | RTL | met |
| Reset test, unknown outputs | 0 | 0 | | RTL and gates | met |
| Setup and hold slack, slow and fast, 5% derate | >= 0 ns | 5.10 and 12.50 ns | | routed gates | met |
| Routing and antenna violations | 0 | 0 | | routed gates | met |
| Amplifier output device Vsd, codes 0 and 15 (design's own) | >= 0.2 V | 0.225 V | ff_hot, code 15, 85 C, 1.62 V | extracted core and loop | met |
| Largest trim step against the string's budget (design's own) | <= 0.292 dB | 0.290 dB | tt | model | met |

Each drawn block's own configuration gives the rows below, on the block
alone at the three corners. They are the design's own, with limits set from
the plan's budgets, and every one of these configurations reads SIGNOFF
PASS.

| Row (block) | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Core alone at 1.6 mA (easmix_core) | >= 8 dB | 8.08 dB (8.08 to 12.66) | ff_hot | extracted core | met |
| Amplifier gain at 10 kHz into C_TG and the tail gate (easmix_erramp) | >= 33 dB | 38.80 dB (38.80 to 39.95) | ff_hot | extracted amplifier | met |
| Amplifier unity-gain frequency (easmix_erramp) | <= 4.6 MHz | 1.34 MHz (1.18 to 1.34) | ss_cold | extracted amplifier | met |
| Follower offset, codes 0, 8 and 15, 20 mismatch samples a corner (easmix_shift) | <= 1.8 mV | 0.391 mV | ff_hot, code 0 | extracted shift | met |
| Tap ratio against the typed string, codes 0, 8 and 15 (easmix_dac) | <= 0.5% | 0.190% | ff_hot, code 0 | extracted DAC | met |
| Ratio of adjacent taps against the typed string (easmix_dac) | <= 0.088% | 0.0048% | ss_cold, code 0 | extracted DAC | met |

The quadrature pair's own configuration gives the rows below, each at its
worst over the corners, temperatures, supplies, codes, channels and samples
that it names. The imbalance, phase error and image rejection come from
8 mismatch samples at tt.

| Row (easmix_iq) | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Gain of each channel at code 8, tt | 10 to 12 dB | 10.70 dB, both channels | tt | extracted core and loop | met |
| Gain of each channel at code 8, every corner, -40 to 85 C | >= 8 dB | 8.95 dB (8.95 to 12.47) | ss_cold, 85 C | extracted core and loop | met |
| Gain imbalance, 8 mismatch samples | <= 0.2 dB | 0.069 dB | tt, sample 3 | extracted core and loop | met |
| Phase error from 90 degrees, 8 mismatch samples | <= 1 deg | 0.51 deg | tt, sample 3 | extracted core and loop | met |
| Image rejection, 8 mismatch samples | >= 35 dB | 44.5 dB | tt, sample 3 | extracted core and loop | met |
| Supply power at code 8, both LOs running | <= 10 mW | 9.13 mW | tt | extracted core and loop | met |
| Wake-up of both channels, codes 0 and 15 | <= 2 us | 0.63 us | tt, code 15, 1.62 V | extracted core and loop | met |
| Power-down current, 1.98 V, 85 C | <= 1 uA | 0.011 uA | ff_hot | extracted core and loop | met |
| Each channel's loop phase margin in place, codes 0 and 15 | >= 50 deg | 60.1 deg, both channels | tt, code 15, -40 C, 1.98 V | extracted core and loop | met |
| TGP driver phase margin into both channels (design's own) | >= 50 deg | 97.6 deg | ff_hot, 1.98 V | extracted core and loop | met |

The mixer's sign-off reads SIGNOFF OPEN, with the upper span as its only
failing row, and the quadrature pair's and the four drawn blocks' read
SIGNOFF PASS. All six planted faults were caught by their checks: the
swapped amplifier inputs by the loop margin, the lost enable gating by the
reset test, the doubled string segment (which the DAC's script draws from
the schematic) by the trim step, the crossed Q LO pair by the phase error,
and the two layout faults (a crossed quad drain in the core, crossed select
labels in the DAC) by LVS. After wake-up the IF common mode undershoots
its final value by at most 18 mV in the mixer and 20 mV in the pair at each
corner's own temperature (worst at ss_cold, code 15, 1.98 V), against the
plan's 50 mV. With tt or ff devices at -40 C and 1.98 V it undershoots by
more, a case that the project's wake runs do not cover. The noise
figures are estimates from .noise with the LO held at balance, because
ngspice has no periodic noise analysis. The whole CI run, tests and the six
sign-offs side by side, took 911 s of wall time on this project's
development machine, an 8-core AMD EPYC with 23 GB of memory, on which CI
also runs.

The drawn blocks' configurations print each block's area, its bounding box.
The macro's area is given below as the sum of those boxes, for easmix and for
easmix_iq, with an estimate for each block that is not drawn yet. An
estimate is the block's device area (`scripts/device_area.py`) times the
ratio of bounding box to device area of the drawn block most like it: 6.1
for the bias block, as for the DAC's small devices and resistors, and 1.5
for the input network's MIM plates. The logic's figure is the die of its own
flow run. Neither sum holds the top level's routing or spacing.

| Block | Area, um2 | Source | In easmix | In easmix_iq |
|---|---|---|---|---|
| easmix_core | 7,980.5 | drawn, 89.9 x 88.8 um | 1 | 2 |
| easmix_erramp | 79,625 | drawn, 338.5 x 235.2 um | 1 | 2 |
| easmix_shift | 30,904 | drawn, 268.5 x 115.1 um | 1 | 2 |
| easmix_dac | 31,470 | drawn, 874.2 x 36.0 um | 1 | 1 |
| Drawn blocks | | | 149,980 (0.150 mm2) | 268,489 (0.268 mm2) |
| easmix_bias | 16,400 | estimated, 2,690 um2 of devices | 1 | |
| easmix_bias_iq | 19,300 | estimated, 3,168 um2 of devices | | 1 |
| easmix_input | 6,000 | estimated, 4,007 um2 of devices | 1 | 2 |
| easmix_trim | 1,368 | the flow's die, 36 x 38 um | 1 | 1 |
| All blocks | | | 173,748 (0.174 mm2) | 301,157 (0.301 mm2) |

The plan budgets the amplifier with its compensation and the shift at
0.03 mm2, and at most 0.045 mm2. Drawn, they take 0.111 mm2 of bounding box
for 0.046 mm2 of device area (`scripts/device_area.py`), because the input
pair, the mirror, the gate capacitors and the sinks are rows of 5 um
fingers whose straps, channel lines, dummies and taps take more room than
their gates. C_TG stays at 216 pF, since half of it leaves under 25 degrees
of margin (failure note 23), and the MIM plates lie over the devices. The
item is on the pending list.

The recorded runs below are in `runs/`. They were made outside CI on the
design before the loop blocks were drawn (extracted core, schematic loop,
commit 6f79bb6) and were not repeated with the drawn loop.

| Run | Result |
|---|---|
| `make trim-sweep`, extracted core, 1.8 V, 27 C | largest step 0.291, 0.291 and 0.290 dB, span up 2.002, 2.028 and 1.974 dB at tt, ss_cold and ff_hot |
| `make trim-mismatch CORNER=tt`, 20 samples, core schematic | largest step 0.301 dB (sample 14, code 15), samples 9 and 15 at 0.300 dB as printed |
| `make trim-mismatch CORNER=ff_hot`, 20 samples, core schematic | largest step 0.290 dB |
| `make two-tone`, extracted core, tt, code 8 | IIP3 -9.4 dBm, slope 2.95, P1dB -18.5 dBm, as power available from the source |
| `make wake-lo`, extracted core, tt | 0.55 us at code 0 and 0.60 us at code 15, LO ripple averaged over five LO periods |
| `make trim-compare`, extracted core | model and transistors land on the same code at ss_cold (7) and ff_hot (9) |
| `make crossings`, extracted core | every short-bench row met at the four crossings of the ranges |

![Gain against code](doc/gain_vs_code.png)

Every open item is listed in `signoff/pending`, which CI prints. The upper
trim span is short at ff_hot after four recorded attempts, and the
specification's row marks it out of reach with those records. `signoff`
reads each record as a file name and fails the row on them as well, so a
test of the project's (`tests/test_attempt_records.py`) finds each cited
failure entry and CI run in the project instead. The core schematic
steps 0.297 dB at the top code where the extracted core steps 0.291 dB, so
three of the 20 mismatch samples at tt reach 0.3 dB there, and the core alone
keeps 8.08 dB at ff_hot against the plan's 8.3 dB. These and the loop's
area are listed there as items of the design's own, which no sign-off row
fails. The design review and its coverage are in `doc/design_review.rst`,
the failures met on the way in `doc/failures.rst`, the drawn blocks in
`doc/layout.rst` and the trim logic in `doc/logic.rst`.

## 4. Set-up and use

The project needs the chip tools of this machine (ngspice, Yosys with
read_slang, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`,
Verilator, Icarus Verilog, OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`) and the sign-off command
`signoff`, which
judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list, `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first simulates the
mixer at the typical corner and prints its gain and supply power, the second
runs the tests:

```
make gain
make test
```

`make gain-iq` runs the I/Q bench of the quadrature pair at the typical
corner and prints both gains and the supply power. `make signoff` runs the
mixer's sign-off, and `.ci/run` runs every configuration in `signoff/`: the
mixer (`signoff/easmix.toml`), the quadrature pair (`signoff/easmix_iq.toml`)
and each drawn block alone (`signoff/easmix_core.toml`,
`signoff/easmix_erramp.toml`, `signoff/easmix_shift.toml`,
`signoff/easmix_dac.toml`). `make layout` draws the four blocks, and `make
build` also writes their merged netlists. These targets record runs in
`runs/`, outside CI:

| Target | Run |
|---|---|
| `make trim-sweep` | all 16 codes at 1.8 V and 27 C in each process corner |
| `make trim-mismatch CORNER=tt` | all 16 codes over 20 fixed-seed mismatch samples at CORNER (tt or ff_hot), 1.8 V and 27 C |
| `make crossings` | the short benches at the crossings of the ranges (`extra/easmix_extra.toml`) |
| `make wake-lo` | the wake bench with the LO running at tt, codes 0 and 15 |
| `make trim-compare` | the trim search on the model and on transistors at ss_cold and ff_hot |
| `make two-tone` | IIP3 and the 1 dB compression point at tt, code 8, from two tones and one tone at eleven levels |

These targets write files that are committed:

| Target | Writes |
|---|---|
| `make model-cases` | `tests/cases/model_*.json`, the model's parameters at tt, ss_cold and ff_hot, for the unit tests |
| `make plots` | the datasheet's plots in `doc/` from their own runs |
| `make datasheet-table RUN="..."` | `doc/characteristics.rst` and `doc/characteristics_iq.rst` from the last sign-off runs in `build/signoff` |

`make logic` and `make flow` run the trim logic's testbench and reset test
and its OpenROAD flow alone.
