# umafvf

umafvf is a capacitor-less 1.2 V low-dropout regulator, hard IP for SKY130. It
takes 1.62 V to 1.98 V from a buck converter and supplies 0 to 10 mA to a
digital or analog island, with 100 pF of MIM capacitance on its output as the
only output capacitor. The output follows a 1.200 V reference that is applied
through 10 kohm, and there is no trim.

Regulation uses the multi-loop buffered flipped voltage follower (FVF) of the
tutorial on FVF LDOs ("Flipped Voltage Follower Low Dropout (LDO) Voltage
Regulators: A Tutorial Overview", Section IV). A fast FVF loop holds the output
one source-gate voltage above the control voltage vctrl, and drives the pass
gate through a folded FVF buffer. A slow outer loop closes through an N:1
split input pair (N = 49) in the control voltage generator, which divides
every error that the FVF loop leaves by N+1.

```
                 VIN ─────────────────┬──────────────────┬──────────────────┐
                                      │                  │                  │
   EN ──► ┌──────────────┐ enb, bias  │  ┌─────────────┐ │       ┌──────────┴─────┐
          │ umafvf_bias  ├───────────►│  │umafvf_buffer│  VGP    │ umafvf_output  │
          │ beta mult.,  ├──────┐     │  │ fold vfb→z, ├────────►│ MPASS (1:20 M9)│
          │ start-up, EN │      │     │  │ FFVF z→VGP, │         │ MC (LVT)       ├──┬──► VOUT
          └──────────────┘      │     │  │ M9 diode    │◄────────┤ IB_LDO, disable│  │
                                ▼     │  └─────────────┘  VFB    └───────▲────────┘  │
   VREF ─(10k)─►┌──────────────────┐  │                                  │        ┌──┴──┐
                │ umafvf_control   ├──┼──────────────────────────────────┘ VCTRL  │100pF│
   VOUT ───────►│ Miller two-stage │  │   umafvf_core = output + buffer         │ MIM │
   (N side)     │ N:1 split pair,  │  │   + their mirrors                       └──┬──┘
                │ LVT level shifter│  │                                            │
                └──────────────────┘  │                                            │
   VSS ───────────────────────────────┴────────────────────────────────────────────┘
```

## 1 Status

This is a first cut. Every block is transistors, the whole regulator
regulates at every corner, and every row of the specification has a bench
except the model's, which waits for the Verilog-A model.
Several dynamic rows are still missed and are listed in `signoff/pending`
with their figures and reasons. Nothing is drawn yet, so every figure is from
the schematic, with estimated wire capacitance.

The table below gives each row of the specification and the project's own
rows, from `signoff run signoff/umafvf.toml` on 2026-12-24, the sign-off step
of `.ci/run` (copied from `spec/table.md` and `spec/values.csv` of that run).
Each figure is the worst over the loads and supplies that the row covers, and
for the mismatch rows it is the 3-sigma value about the mean of 30 samples. A
dash marks a corner that the row does not cover.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Whole regulator regulates, typical corner (`function_typical`) | at most 36 mV | 0.946 | — | — | met |
| Whole regulator regulates, every corner (`function`) | at most 36 mV | 0.946 | 0.793 | 1.126 | met |
| Output error from 1.200 V, 0 to 10 mA, 1.62 to 1.98 V, 3-sigma mismatch (`accuracy`) | at most 36 mV | 4.581 | 4.788 | 5.437 | met |
| Droop, 0.1 to 10 mA load step with 100 ns edges (`droop`) | at most 150 mV | 550.1 | 841.2 | 255.3 | missed, pending |
| Overshoot, 10 to 0.1 mA load step with 100 ns edges (`overshoot`) | at most 150 mV | 595 | 416.4 | 771 | missed, pending |
| Settling to within 1% after either load edge (`settling`) | at most 2 us | 2.123 | 2.211 | 2.263 | missed, pending |
| Supply rejection at DC, 10 mA load (`psrr_dc`) | at least 40 dB | 73.81 | 44.47 | 65.83 | met |
| Supply rejection at 1 MHz, 10 mA load (`psrr_1mhz`) | at least 20 dB | 17.18 | 7.426 | 18.27 | missed, pending |
| Phase margin of the fast FVF loop, 0 to 10 mA (`phase_margin_fvf`) | at least 45 deg | 30.3 | 27.46 | 38.89 | missed, pending |
| Phase margin of the folded FVF buffer's local loop, 0 to 10 mA (`phase_margin_buffer`) | at least 45 deg | 44.36 | 78.14 | -89.9 | missed, pending |
| Phase margin of the outer loop through the control voltage generator, 0 to 10 mA (`phase_margin_outer`) | at least 45 deg | 57.84 | 58.85 | 66.69 | met |
| Output within 2% after enable, input ramped in 10 us (`startup`) | at most 20 us | 11.84 | 16.39 | 7.608 | met |
| Beta-multiplier current within 10% of final, timed from the end of the input ramp (`bias_startup`) | at most 5 us | 0 | 0 | 0 | met |
| Quiescent current at no load (`quiescent`) | at most 150 uA | 128.8 | — | — | met |
| Model load-step droop against the transistors (`model_agreement`) | at most 20 % | — | — | — | not built, pending |
| Output error from 1.200 V at a 20 mA load (`regulation_20ma`) | at most 36 mV | 0.968 | 0.892 | 1.115 | met, stretch row |
| Supply rejection of 30 dB at 1 MHz, 10 mA load (`psrr_1mhz_30db`) | at least 30 dB | 17.18 | 7.426 | 18.27 | missed, stretch row |
| Highest signed output error, 0 to 10 mA, 3-sigma mismatch (`accuracy_high`) | at most 36 mV | 5.074 | 5.473 | 5.6 | met |
| Lowest signed output error, 0 to 10 mA, 3-sigma mismatch (`accuracy_low`) | at least -36 mV | -3.002 | -3.762 | -2.739 | met |
| FVF load error before the split pair divides it, 0 to 10 mA (`fvf_error`) | at most 60 mV | 0.729 | 12.88 | 36.36 | met |
| Output error up to 10 mA at ss, -40 C, 1.62 V, no mismatch (`regulation_slow`) | at most 36 mV | — | 0.854 | — | met |
| Highest output while disabled, no load (`disabled_output`) | at most 100 mV | 14.78 | 18.33 | 57.16 | met |
| Highest output with the reference held at 0 V and EN high (`reference_low_output`) | at most 100 mV | 1316 | 785.7 | 1233 | missed, pending |

## 2 Blocks

The regulator's blocks and their ports are given below. umafvf_output and
umafvf_buffer sit inside umafvf_core, the block that is drawn.
umafvf_buffer has vout as well as the planned ports, for its droop detector.

| Cell | Ports | Contents |
|---|---|---|
| umafvf | vin vout vref en vss | Top level: the four leaf blocks and estimated wiring |
| umafvf_bias | vin vss en enb bias_control bias_core | Beta multiplier with res_high_po, start-up, enable inverter; sinks about 4 uA from each consumer's reference diode |
| umafvf_control | vin vss vref vout vctrl en enb bias_control | Two-stage Miller amplifier with the 50 : 49+1 split NMOS pair, LVT load, 14.5 pF returned to a cascode source, LVT level shifter M6, disable clamps |
| umafvf_core | vin vout vctrl vss en enb bias_core | Output stage, buffer and the local mirror |
| umafvf_output | vin vout vctrl vfb vgp vss en enb bias | 5 mm pass device (L = 0.18 um), MC (four LVT units), IB_LDO (60 uA), gate pull-up and output pull-down |
| umafvf_buffer | vin vss vout vfb vgp en enb bias | Cascode fold into z with a lag network, M8 follower folded into M10, M10b booster, droop detector, Miller network, M9 (1:20), disable clamps |
| umafvf_cap | vout vss | 100 pF of cap_mim_m3_1 in 55 units |

## 3 Using it

Two commands set up and exercise the project on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make typical` | Runs the whole regulator at the typical corner (function, DC error, load step, supply rejection, quiescent current, start-up and bias start), prints each figure, and ends by naming the benches with a missed row, so it fails while rows are pending |
| `make test` | Runs the tcltest suite of the measurement scripts (`tclsh tests/all.tcl`) |

`make BENCH CORNER=ss_cold` runs one bench at one corner, `make signoff` runs
the whole sign-off, and `make crossings` runs the shortest benches at the
crossed corners. `make layout` draws the core into `build/layout/`, and
`make extracted` draws it, extracts it and merges its parallel fingers into
the netlist that the benches simulate. `make picture` renders
`doc/umafvf_core.png`. CI (`.ci/run`) rebuilds the generated netlists, draws
and extracts the core, runs the tests and then `signoff run` on each
configuration in `signoff/`.

## 4 Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command; it runs the benches at each corner and judges every figure against the locked limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | All simulation. Debian serves no ngspice 45, so the one installed on the machine image is used and CI checks its version. |
| tclsh 8.6, tcltest | Measurements in `meas/` and their tests, from Debian's `tcl` package |
| SKY130 (sky130A) under `$PDK_ROOT` | Device models: 1.8 V MOS, cap_mim_m3_1 and res_high_po; Magic's device generators and rules, KLayout's DRC deck |
| Magic 8.3 | Draws the core from the kit's generators (`layout/umafvf_core.tcl`); signoff runs its DRC and extraction |
| KLayout (Python module under `$PYTHON_EXE`) | The kit's DRC deck, run by signoff, and the picture of the core (`layout/render.py`) |

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE; `umafvf_cap.spice` is typed out by `umafvf_cap.tcl` |
| `benches/` | ngspice decks, one per row; the loop-gain bench is `loop.tcl`, which splits the loop's net in the netlist and runs `loop.sp` |
| `meas/` | Tcl measurements run as the benches' post scripts |
| `layout/` | The Magic script of the core, the pass array it places, the finger merge of the extraction and the picture script |
| `signoff/` | The configurations (the regulator and the drawn core), the copy of the locked limits and the pending list |
| `tests/` | tcltest suite; `tests/cases/` holds synthetic waveforms written by `tests/cases/generate.tcl` |
| `doc/` | Review table, pass gate range, crossings, the picture of the core and one note per design failure (`doc/failures/`) |

## 6 Benches

Each bench feeds VIN through 0.1 ohm, VREF through 10 kohm and EN through
1 kohm with real edges, and loads the output with the 100 pF array and a
current load. Figures that ngspice's `meas` cannot make (phase margin from a
two-sided probe, settling into a band after the last excursion) come from
the Tcl scripts in `meas/`.

The loop-gain benches break each loop with a two-sided probe (voltage and
current injection). The outer loop is broken at the amplifier output vbuf,
at the level shifter M6 and the one-weighted input device. The buffer's own
loop is broken at M10's gate. The FVF loop is broken at the buffer input (M8's
gate on z), on its path to the pass gate. Broken at the pass gates
themselves, the loop's return at DC runs through the 0.1 ohm pin and the
vin-referenced z node with the wrong sign, so the double-injection gain is
negative at DC and no margin can be read there. In runs of both break points
at the typical corner, before the droop detector was added, the margins at 0
and 0.1 mA, where the pass-gate break could be read, agreed to 0.1 degree.
