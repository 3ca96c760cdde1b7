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
          │ beta mult.,  ├──────┐     │  │ fold vfb→z, ├────────►│ MPASS (1:8 M9) │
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

Every block is transistors, and the FVF loop core (umafvf_core) is drawn in
Magic, DRC-clean in Magic and KLayout and LVS-matched. Every row runs with
the core as extracted (capacitance only, its parallel fingers merged), and
the other blocks as schematics with estimated wiring. The load step runs at
a 0.25 ns step and again at 0.125 ns, and droop and overshoot are read after
either edge. Its droop, overshoot and settling, the buffer and outer loop
margins, the DC rows and the accuracy rows are met at every corner, and the
droop at every crossing of input and temperature with res and cap following
the transistors. The FVF loop margin also runs at each load point at those
crossings, and on the schematic at the three sign-off corners
(`signoff/umafvf_schematic.toml`); the buffer and outer loop margins are
not yet run on the schematic. The rows still missed are
listed in `signoff/pending` with their figures, reasons and the records of
the attempts: the release overshoot at 125 C with slow and typical
transistors and at ff, 125 C, 1.62 V, the FVF margin at no load at ss_cold
and ff_hot and at most crossings, the FVF margin at 1 mA at 1.98 V and
-40 C (37.2 deg at ff, extracted) and on the schematic at ff_hot (40.2 deg),
and at 1 and 10 mA at ff_hot (43.5 and 43.9 deg, extracted), supply rejection at 1 MHz at ss_cold and 1.62 V, the FVF load
error at ff_hot, the output with the reference at 0 V, and the load step at
the crossing of ff, 125 C with high res and cap (`make crossings`). The
Verilog-A model and the datasheet are not built yet.

The table below gives each row of the specification and the project's own
rows, from `signoff run signoff/umafvf.toml` in the sign-off step of
`.ci/run` on 2026-12-25 (from `spec/values.csv` of that run). Each figure is
the worst at that corner over the loads, supplies and temperatures that the
row covers, and for the mismatch rows it is the 3-sigma value about the
mean of 30 samples. Every figure is taken with the core extracted. A dash
marks a corner that the row does not cover. The crossing rows run each
corner's transistors, res and cap at 1.62 and 1.98 V and at -40 and 125 C.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Whole regulator regulates, typical corner (`function_typical`) | at most 36 mV | 1.428 | — | — | met |
| Whole regulator regulates, every corner (`function`) | at most 36 mV | 1.428 | 0.952 | 2.331 | met |
| Output error from 1.200 V, 0 to 10 mA, 1.62 to 1.98 V, 3-sigma mismatch (`accuracy`) | at most 36 mV | 5.450 | 5.100 | 6.467 | met |
| Droop, 0.1 to 10 mA load step with 100 ns edges (`droop`) | at most 150 mV | 103.9 | 115.1 | 142.5 | met |
| Overshoot, 10 to 0.1 mA load step with 100 ns edges (`overshoot`) | at most 150 mV | 131.6 | 115.1 | 144.3 | met |
| Settling to within 1% after either load edge (`settling`) | at most 2 us | 0.533 | 0.721 | 0.751 | met |
| Supply rejection at DC, 10 mA load (`psrr_dc`) | at least 40 dB | 61.26 | 48.76 | 60.13 | met |
| Supply rejection at 1 MHz, 10 mA load (`psrr_1mhz`) | at least 20 dB | 21.67 | 11.50 | 21.56 | missed, pending |
| Phase margin of the fast FVF loop, 0 to 10 mA (`phase_margin_fvf`) | at least 45 deg | 45.10 | 44.10 | 42.07 | missed, pending |
| Phase margin of the folded FVF buffer's local loop, 0 to 10 mA (`phase_margin_buffer`) | at least 45 deg | 59.00 | 61.61 | 52.61 | met |
| Phase margin of the outer loop, 0 to 10 mA (`phase_margin_outer`) | at least 45 deg | 76.34 | 77.92 | 74.59 | met |
| Output within 2% after enable, input ramped in 10 us (`startup`) | at most 20 us | 9.70 | 12.31 | 7.38 | met |
| Beta-multiplier current within 10% of final, from the end of the ramp (`bias_startup`) | at most 5 us | 0 | 0 | 0 | met |
| Quiescent current at no load (`quiescent`) | at most 150 uA | 148.4 | — | — | met |
| Model load-step droop against the transistors (`model_agreement`) | at most 20 % | — | — | — | not built, pending |
| Output error at a 20 mA load (stretch) (`regulation_20ma`) | at most 36 mV | 1.631 | 1.074 | 2.817 | stretch, met |
| Supply rejection of 30 dB at 1 MHz, 10 mA load (stretch) (`psrr_1mhz_30db`) | at least 30 dB | 21.67 | 11.50 | 21.56 | stretch, missed |
| Highest signed output error, 3-sigma mismatch (`accuracy_high`) | at most 36 mV | 5.625 | 5.694 | 6.467 | met |
| Lowest signed output error, 3-sigma mismatch (`accuracy_low`) | at least -36 mV | -2.638 | -3.656 | -2.041 | met |
| FVF load error before the split pair divides it (`fvf_error`) | at most 60 mV | 22.04 | 21.36 | 70.35 | missed, pending |
| Output error up to 10 mA at ss, -40 C, 1.62 V, no mismatch (`regulation_slow`) | at most 36 mV | — | 1.059 | — | met |
| Droop after either edge, input and temperature crossed (`droop_crossings`) | at most 150 mV | 119.7 | 129.2 | 142.5 | met |
| Droop after either edge, tt at 1.62 and 1.98 V (`droop_typical_input`) | at most 150 mV | 120.1 | — | — | met |
| Overshoot after either edge, input and temperature crossed (`overshoot_crossings`) | at most 150 mV | 176.0 | 178.5 | 162.4 | missed, pending |
| Overshoot after either edge, tt at 1.62 and 1.98 V (`overshoot_typical_input`) | at most 150 mV | 126.1 | — | — | met |
| Change of droop and overshoot when the time step is halved (`step_convergence`) | at most 1 mV | 0.007 | 0.015 | 0.014 | met |
| The same, input and temperature crossed (`step_convergence_crossings`) | at most 1 mV | 0.025 | 0.086 | 0.018 | met |
| The same, tt at 1.62 and 1.98 V (`step_convergence_typical_input`) | at most 1 mV | 0.021 | — | — | met |
| Highest output while disabled, no load (`disabled_output`) | at most 100 mV | 18.53 | 20.85 | 33.53 | met |
| Highest output with the reference at 0 V and EN high (`reference_low_output`) | at most 100 mV | 1448 | 1495 | 1316 | missed, pending |
| FVF loop margin at no load, input and temperature crossed (`phase_margin_fvf_0ma_crossings`) | at least 45 deg | 40.56 | 44.10 | 39.90 | missed, pending |
| FVF loop margin at 0.1 mA, input and temperature crossed (`phase_margin_fvf_0p1ma_crossings`) | at least 45 deg | 50.58 | 49.57 | 48.48 | met |
| FVF loop margin at 1 mA, input and temperature crossed (`phase_margin_fvf_1ma_crossings`) | at least 45 deg | 39.81 | 39.97 | 37.22 | missed, pending |
| FVF loop margin at 10 mA, input and temperature crossed (`phase_margin_fvf_10ma_crossings`) | at least 45 deg | 45.94 | 47.93 | 43.86 | missed, pending |

The FVF loop on the schematic (`signoff run signoff/umafvf_schematic.toml`
in the same CI run), at the three sign-off corners:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| FVF loop margin at no load, schematic (`phase_margin_fvf_0ma`) | at least 45 deg | 51.25 | 48.63 | 47.12 | met |
| FVF loop margin at 0.1 mA, schematic (`phase_margin_fvf_0p1ma`) | at least 45 deg | 63.30 | 61.54 | 56.62 | met |
| FVF loop margin at 1 mA, schematic (`phase_margin_fvf_1ma`) | at least 45 deg | 45.74 | 49.59 | 40.17 | missed, pending |
| FVF loop margin at 10 mA, schematic (`phase_margin_fvf_10ma`) | at least 45 deg | 47.74 | 74.48 | 41.95 | missed, pending |

The supply current at 10 mA is 11.89 mA at tt and 1.62 V, 11.53 mA at tt
and 1.98 V, 12.05 mA at ss_cold and 1.62 V and 11.44 mA at ff_hot and 1.98 V
(the dc bench's supply_10ma_ma, nominal samples, from `signoff sim
signoff/umafvf.toml dc --corner C` on 2026-12-25 with the cells of the CI
run). Most of the excess over the load is M9, a 1:8 copy of the pass
device, with the smaller pass-current copies of the z load; both are free
of the quiescent row.

The drawn core is shown below (`doc/umafvf_core.png`, rendered by
`layout/render.py`). It measures 166.64 um by 192.30 um, 32,045 um2, with
the 5 mm pass device and M9 in one array of 5 by 9 units at the bottom, M9
in its centre column, the NMOS sinks and the PMOS mirrors in common-centroid
rows above it, and the MIM capacitors in rows over the device bands. Its
sign-off (`signoff run signoff/umafvf_core.toml` in the same CI run) reads
5.6 pF of wiring (umafvf_core.wiring_fF) and holds one row of the core
alone, the gain from vout to the pass gate at 20 MHz and 10 mA (at most 1,
met with 0.39 at worst).

![umafvf_core](doc/umafvf_core.png)

## 2 Blocks

The regulator's blocks and their ports are given below. umafvf_output,
umafvf_buffer and umafvf_zload sit inside umafvf_core, the block that is
drawn. umafvf_buffer has vout as well as the planned ports, for the release
kick that pulls vout down.

| Cell | Ports | Contents |
|---|---|---|
| umafvf | vin vout vref en vss | Top level: the four leaf blocks and estimated wiring |
| umafvf_bias | vin vss en enb bias_control bias_core | Beta multiplier with res_high_po, start-up, enable inverter; sinks about 4 uA from each consumer's reference diode |
| umafvf_control | vin vss vref vout vctrl en enb bias_control | Two-stage Miller amplifier with the 50 : 49+1 split NMOS pair, LVT load, 14.5 pF returned to a cascode source, LVT level shifter M6, 5.4 pF on vref, disable clamps |
| umafvf_core | vin vout vctrl vss en enb bias_core | Output stage, buffer, z load and the local mirrors; drawn, 32,045 um2 |
| umafvf_output | vin vout vctrl vfb vgp vss en enb bias | 5 mm pass device (L = 0.18 um), MC (three LVT units of 5/0.5), IB_LDO (56 uA), 1 pF feedforward from vout to vfb, overflow sink, gate pull-up and output pull-down |
| umafvf_buffer | vin vss vout vfb vgp en enb bias | Cascode fold into z, M8 follower (LVT, well on z) folded into the shunt device M10, class-AB kicks from z on the shunt node and vout (the droop kick degenerated by about 0.8 kohm), shunt compensation of 1.5 pF behind about 5 kohm, M9 (1:8), disable clamps |
| umafvf_zload | vin vss z vfb vgp | 15 kohm from z to a 15 pF integrator, and NMOS and PMOS pairs whose conductance follows the pass current, returned to 4.4 pF |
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
| `signoff/` | The configurations (the regulator, the FVF loop on the schematic and the drawn core), the copy of the locked limits and the pending list |
| `tests/` | tcltest suite; `tests/cases/` holds synthetic waveforms written by `tests/cases/generate.tcl` |
| `doc/` | Review table, pass device and gate range, crossings, loop margins against small steps, the picture of the core and one note per design failure (`doc/failures/`) |

## 6 Benches

Each bench feeds VIN through 0.1 ohm, VREF through 10 kohm and EN through
1 kohm with real edges, and loads the output with the 100 pF array and a
current load. Figures that ngspice's `meas` cannot make (phase margin from a
two-sided probe, settling into a band after the last excursion) come from
the Tcl scripts in `meas/`.

The loop-gain benches break each loop with a two-sided probe (voltage and
current injection). The outer loop is broken at the amplifier output vbuf,
at the level shifter M6 and the one-weighted input device. The buffer's own
loop is broken at M10's gate. The FVF loop is broken at z, the buffer input:
M8's gate, M8's n-well (tied to z) and the top plates of the two kick
coupling capacitors (xkpc, xknc) are moved to the probe's load side, on the
loop's paths to the pass gate and the shunt node. Broken at the pass gates
themselves, the loop's return at DC runs through the 0.1 ohm pin and the
vin-referenced z node with the wrong sign, so the double-injection gain is
negative at DC and no margin can be read there. In runs of both break points
at the typical corner, before the droop detector was added, the margins at 0
and 0.1 mA, where the pass-gate break could be read, agreed to 0.1 degree.
