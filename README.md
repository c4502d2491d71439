# Ustra

Ustra is the 2.4 GHz transmit power amplifier of a low-power radio SoC in
SKY130. It uses uneven bias: a class-AB main stage and a class-C auxiliary
stage, whose gates sit below threshold, sum their drain currents in one
current-mode combining transformer. A differential cascode driver with a tail
source feeds both stages, and a replica bias generator sets every gate and
cascode voltage. A static RANGE pin selects the high range, where both power
stages run, or the low range, where the auxiliary stage is off and the main
and driver bias are lowered for short links.

## 1 Block diagram

```
               ustra_driver              ustra_coils        ustra_main (class AB)        ustra_coils
 rfin_p/n ── term + CS + cascode ── drv_p/n ── L_int ──┬── DC block ── CS + cascode ──┬── pa_p/n ── T_comb ── C_s ── rfout
             tail, switched load              (ct vdd) └── DC block ── CS + cascode ──┘  (ct vdd)             (50 ohm)
                                                          ustra_aux (class C, vss_aux)
                  ▲ vg_drv vtail vcas_drv load_on     ▲ vg_main vcas_main   ▲ vg_aux vcas_aux
                  └───────────── ustra_bias (ustra_replica, references, RANGE level shifter) ── range
                                                      ustra_supply (vdd decoupling, 87 pF)
```

Each block is one hand-written SPICE subcircuit in `spice/`. Every block
but the windings is drawn by `layout/core.tcl` from the kit's Magic device
generators and assembled with its wiring into one drawn cell, ustra_core
(`spice/ustra_core.spice`), with an LEF abstract and xschem symbols for the
integrator. The benches of the specification simulate one flat extraction of
ustra_core. The coils and the transformer are lumped coupled inductors with
a Q of 10 at 2.44 GHz, outside the drawn core, and `ustra` is ustra_core
plus the windings.

## 2 Ports

The top-level subcircuit `ustra` (`spice/ustra.spice`) has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin_p, rfin_n | input | AC coupled | Differential RF input, 100 ohm termination split to a decoupled midpoint |
| rfout | output | 50 ohm | Single-ended RF output of the tuned transformer secondary |
| range | input | vccd CMOS, static | 1 selects the high range, 0 the low range |
| vdd | supply | 3.0 to 3.6 V | PA supply, coil centre taps, bias references |
| vccd | supply | 1.62 to 1.98 V | Logic level of RANGE |
| vss | ground | 0 V | Ground and substrate |
| vss_aux | ground | 0 V | Source return of the auxiliary stage, joined to vss at the pad |

## 3 Conditions

Every figure is taken at the five corners of the locked limits: tt (3.3 V,
27 C), ss_hot and ss_cold (3.0 V, 85 C and -40 C, resistors and capacitors
high) and ff_cold and ff_hot (3.6 V, -40 C and 85 C, resistors and
capacitors low). The drive comes from a 50 ohm source at 2.44 GHz through an
ideal bench balun, and rfout is loaded with 50 ohm. The stability and
common-mode kick testbenches add a package model of one bond wire of 1 nH
and 0.1 ohm on vdd and one on vss (`benches/bench_package.spice`), with the
drive referred to the die ground and the supply and load on the board.

The supply vdd must rise and fall in 1 us or slower, and the input power
must stay at or below +5 dBm available, where the drive sweep ends. A faster
vdd edge is coupled through the DC blocks onto the power-stage gates, and a
10 ns edge takes their nfet_01v8 devices past the 1.8 V rating. At +11 dBm
available the driver's nfet_01v8 input pair exceeds its 1.8 V rating.

## 4 Results

The table below gives the binding rows of the specification with their
worst corner, from the whole `signoff run signoff/ustra.toml` that `.ci/run`
made on a fresh clone of this tree at commit a58051b on 2026-12-23. The
whole CI took 7.1 minutes on 8 cores with nothing else running. Every row of
the configuration was met. Every bench row is simulated on one extraction of
the drawn ustra_core (capacitance only), which holds every block and the
wiring between them, with the coils from the schematic, so signoff calls
each figure "met on the schematic". The model rows come from the
SystemVerilog model, fitted in the same run to that extraction at each
corner. Each winding of the coils has the specified Q of 10. Every other
row, with Min, Typ and Max and its conditions, is in the
[datasheet](doc/datasheet.md).

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| High-range transducer gain, extracted core | at least 16 dB | 16.86 dB | ss_hot high_range=1 | 0.864 dB |
| High-range output P1dB, extracted core | at least 13 dBm | 14.7 dBm | ss_cold high_range=1 | 1.7 dB |
| High-range PAE at P1dB, extracted core | at least 12 % | 31.07 % | ss_cold high_range=1 | 19.1 points |
| Low-range PAE at 6 dBm output | at least 8 % | 9.222 % | ff_hot high_range=0 | 1.22 points |
| High-range quiescent current, typical, 10 samples | at most 45 mA | 15.78 mA | tt high_range=1 sample 10 | 29.2 mA |
| Rollett K, high range, 0.5 to 8 GHz | at least 1 | 6536 | ff_cold high_range=1 | 6535 |
| Magnitude of delta, high range, 0.5 to 8 GHz | at most 1 | 0.1286 | ss_hot high_range=1 | 0.871 |
| Rollett K, low range, 0.5 to 8 GHz | at least 1 | 4838 | ff_cold high_range=0 | 4837 |
| Magnitude of delta, low range, 0.5 to 8 GHz | at most 1 | 0.122 | ss_hot high_range=0 | 0.878 |
| High-range IMD3 at 6 dBm output, model | at most -25 dBc | -29.14 dBc | ss_cold | 4.14 dB |
| Model against the extracted core at the P1dB drive | at most 0.5 dB | 0.05663 dB | ff_cold | 0.443 dB |

The run ended in `SIGNOFF OPEN` because two planted faults aimed at
imd3_high are not caught, and both stand in `signoff/pending` as listed
misses. In bias_taps_swapped the main and auxiliary stages exchange their
gate biases, which only exchanges their names, since the two stages are
the same circuit. In aux_ladder_width the upper resistor of the auxiliary
gate ladder is written and drawn at twice its width, which takes the
model's IMD3 at 6 dBm to -25.48 dBc at ss_cold, 0.48 dB inside the limit;
the same slip is caught in `signoff/core.toml` by the bias generator's own
row bias_vg_aux_high.
The faults aux_bias_short, main_bias_on_aux and bias_taps_swapped_low_range
were caught, each patched into both the schematic and the drawing.
`signoff run signoff/core.toml` (every drawn block alone, with the layout
fault dc_block_quarter and the ladder-width slip) and `signoff run signoff/ustra_core.toml` (the
assembled core with its LEF abstract, its row aux_current_split and the
layout fault aux_cascode_on_main) end in `SIGNOFF PASS`. Outside sign-off,
`make crossings` holds every row at the four crossing corners
([record of the crossing corners](doc/crossings.rst)).

## 5 Use

The project needs ngspice, Magic, Icarus Verilog, Verilator (lint only),
xschem (symbol test only), Python 3 (the Makefile makes its own virtual
environment in build/venv with numpy, pytest and matplotlib) and the
machine's sign-off command `signoff`, which judges every row of the
specification over the corners and checks the drawn core. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which
`make check` prints. There are three configurations: `signoff/core.toml`
checks each drawn block alone, `signoff/ustra_core.toml` the assembled core
with its abstract, and `signoff/ustra.toml` the specification.

The benches simulate Magic's flat extraction of ustra_core, which
`make extracted` takes from `signoff extract` and writes with the equal
fingers of each transistor merged into one instance (`m` copies, and the
kit's `mult` for their mismatch). With capacitance-only extraction those
fingers share all four nets, so the figures are those of the finger-by-finger
netlist, about eight times faster. Inner nets of the core are read by their
flat names (`xdrv_g_p` for `xdrv.g_p`), so the decks run on the extraction.

Run the main job, the high-range drive sweep at the typical corner on the
extracted core, which prints the step table and the figures. Like every
target that simulates the drawn core, it draws the core first:

    make typical RANGE=high

Run the tests, draw the core and run the whole sign-off on every
configuration, as CI does:

    make check

The other targets are listed below.

| Target | What it does |
|---|---|
| `make corners RANGE=low` | The drive sweep at the four outer corners, each figure named with its corner |
| `make layout` | Draws every block and the assembled core into build/layout, with the LEF abstract of ustra_core |
| `make extracted` | Draws the core and writes its merged extraction to build/extracted |
| `make core` | Draws the core, runs drc, lvs, pex and the block rows of `signoff/core.toml` and `signoff/ustra_core.toml`, then a short sweep at tt on the extraction |
| `make crossings` | Each bench once at the crossing corners of `sweeps/crossings.toml`, then the high-range sweep at ss_cold and ff_hot with every winding 10 % low and 10 % high, outside sign-off |
| `make interstage RANGE=low` | Admittance at the driver drains and the main gates on the extracted core, and of each block alone from its schematic, with the interstage resonance, at the five corners |
| `make imd3` | Transistor two-tone IMD3 against output power at the five corners, outside sign-off |
| `make model` | Fits the model at the five corners in both ranges on the extracted core, writes model/tables and prints each run's figures |
| `make twotone POUT=6` | Drives the model with two tones 5 MHz apart at POUT dBm total output and prints IMD3 (high range and tt unless `RANGE=` and `CORNER=` say otherwise) |
| `make datasheet` | Builds doc/datasheet.md and its plots from the last whole run of `signoff run signoff/ustra.toml` and the transistor IMD3 record, and the picture of the core (needs `PYTHON_EXE`, a Python with the klayout module) |

The model (`model/ustra_model.sv`) is a real-number SystemVerilog block with
the complex envelopes of the source and of the load voltage as its ports and
one table per range and corner. An SoC team instantiates it with its
`TABLE` parameter set to one of the files in model/tables. Its equations,
fit and results are in the record of the complex-envelope model.

### 5.1 Schematic symbols

The xschem symbols `xschem/ustra.sym` and `xschem/ustra_core.sym` place
Ustra in an SoC schematic, either whole or as its core alone with the
windings drawn outside. Each symbol netlists its pins in the order of the
`.subckt` line in `spice/`, and the `ustra` symbol passes `lscale` (1 by
default). Only the instance line is written, so the SoC netlist must include
the decks of spice/ and the kit's models itself.

The pins are placed on the symbols as listed below.

| Side | ustra | ustra_core |
|---|---|---|
| Left | rfin_p, rfin_n, range, vccd | rfin_p, rfin_n, range, vccd |
| Right | rfout | drv_p, drv_n, pa_p, pa_n |
| Top | vdd | vdd |
| Bottom | vss, vss_aux | vss, vss_aux |

`make test` compares the pins of both symbols with the `.subckt` lines, then
netlists `tests/cases/symbol/ustra_symbols.sch` with xschem and compares the
node order of each instance line with its `.subckt` line.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block |
| layout/ | Magic script of the drawn core and the script of its picture |
| benches/ | ngspice decks named after the benches of the configurations |
| xschem/ | Symbols of ustra and ustra_core |
| python/ustra_measure/ | Tone, P1dB, PAE, AM-AM and IMD3 measurements in numpy |
| python/ustra_model/ | The model's fit, its Icarus runs and the two-tone command |
| python/ustra_datasheet/ | The datasheet generator |
| python/ustra_layout/ | The long resistors of the bias generator against the schematic, and the merge of parallel fingers in the extraction |
| model/ | The SystemVerilog model, its testbench and the generated tables |
| tests/ | pytest tests of the measurements, the layout checks, the datasheet and the symbols, the planted faults in tests/cases/faults and the other test inputs in tests/cases |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| sweeps/ | Configurations of the runs outside sign-off |
| doc/ | Design review table, records of the runs outside sign-off, notes on design failures, the picture of the core |
