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
each block. The trim logic `rtl/easmix_trim.sv` is synthesised by Yosys to
sky130_fd_sc_hd cells and written as a SPICE subcircuit, which every bench
simulates as transistors.

| Block | Contents |
|---|---|
| easmix_core | Tail, RF pair, LO quad, load and sense resistors |
| easmix_input | MIM coupling capacitors and bias resistors for RF and LO |
| easmix_bias | IREF mirror with series switch, NBIAS, PBIAS, VB_RF, VB_LO, TGP preset driver, WAKE pulse |
| easmix_shift | Matched NMOS source followers for the sensed and reference levels |
| easmix_erramp | PMOS-input five-transistor amplifier, compensation, TG clamp and preset switch |
| easmix_dac | Tapered res_high_po string, foot switch, low-threshold tap switches |
| easmix_trim | One-hot decoder and enable buffers (SystemVerilog) |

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

## 3. Results

RESULTS_TABLE

## 4. Set-up and use

The project needs the chip tools of this machine (ngspice, Yosys with
read_slang, the SKY130 kit under `$PDK_ROOT`) and the sign-off command
`signoff`, which judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list, `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first simulates the
mixer at the typical corner and prints its gain and supply power, the second
runs the tests:

```
make gain
make test
```

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).
`make trim-sweep` measures all 16 codes on transistors at 1.8 V and 27 C in
each process corner and records the steps in `runs/`.
