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

Each block is one hand-written SPICE subcircuit in `spice/`. The driver,
the main and auxiliary stages and the replica are drawn by `layout/core.tcl`
from the kit's Magic device generators and are simulated from their
extraction. The coils and the transformer are lumped coupled inductors with
a Q of 10 at 2.44 GHz and stay outside the drawn core, as do the bias
generator and the vdd decoupling.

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

## 4 Results

The table below is copied from `spec/table.md` of the whole
`signoff run signoff/ustra.toml` that `.ci/run` made on a fresh clone of
this tree at commit 4166bc6 on 2026-12-22, which ended in `SIGNOFF OPEN`
(the whole `.ci/run` took 15.0 minutes on 8 cores with nothing else
running).
Every row was met. In every bench row the driver, the main and auxiliary
stages and the replica are simulated from their extracted layout
(capacitance only), and the coils, the bias generator and the vdd decoupling
from the schematic. signoff calls such a figure "met on the schematic"
because part of the circuit stays schematic. The model rows come from the
SystemVerilog model, fitted in the same run to the extracted core at each
corner. The transformer-loss row simulates the coils alone. The rows
cm_decay, aux_off_low, aux_idle_low, bias_settle, range_settle, the two
g5v0d10v5 gate rows, the two mismatch rows and coil_loss are the project's
own.

In the same run the planted faults aux_bias_short (caught by aux_idle_low),
main_bias_on_aux (caught by imd3_high from the model) and
bias_taps_swapped_low_range (the gate biases exchanged, caught by
aux_idle_low in the low range) were caught. The same exchange aimed at
imd3_high, bias_taps_swapped, was not caught, because the main and
auxiliary stages are the same circuit and in the high range exchanging
their gate biases only exchanges their names; it is the one open item of
the run and stands in `signoff/pending` as a listed miss. `signoff run
signoff/core.toml` ended in `SIGNOFF PASS` (drc, lvs and pex of the four
drawn leaves, their block rows, and the planted layout fault
dc_block_quarter caught by lvs). The datasheet, doc/datasheet.md, is
generated from this run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at -10 dBm available input, high range, from supply ramp, transistors, typical | at least 6 | 10.484 | dBm | tt | 10.484 | 10.484 | met on the schematic |
| Output power at -10 dBm available input, high range, from supply ramp, transistors | at least 6 | 8.5992 | dBm | ss_hot | 8.5992 | 13.49 | met on the schematic |
| High-range transducer gain at 2.44 GHz, extracted core | at least 16 | 18.747 | dB | ss_hot high_range=1 | 18.747 | 24.401 | met on the schematic |
| High-range output P1dB, extracted core | at least 13 | 14.888 | dBm | ss_cold high_range=1 | 14.888 | 17.314 | met on the schematic |
| High-range PAE at P1dB, extracted core | at least 12 | 30.996 | % | ff_cold high_range=1 | 30.996 | 35.178 | met on the schematic |
| Largest voltage across any two nfet_01v8 terminals in the high-range drive sweep | at most 1.8 | 1.5791 | V | ff_hot high_range=1 | 1.4915 | 1.5791 | met on the schematic |
| Low-range PAE at 6 dBm output, transistors | at least 8 | 9.6558 | % | ff_hot high_range=0 | 9.6558 | 12.694 | met on the schematic |
| Largest voltage across any two nfet_01v8 terminals in the low-range drive sweep | at most 1.8 | 1.4581 | V | ss_hot high_range=0 | 1.3125 | 1.4581 | met on the schematic |
| High-range quiescent supply current, typical, 10 mismatch samples, transistors | at most 45 | 15.13 | mA | tt high_range=1 sample 7 | 13.079 | 15.13 | met on the schematic |
| Low-range quiescent supply current, typical, transistors | at most 10 | 3.7568 | mA | tt high_range=0 | 3.7568 | 3.7568 | met on the schematic (stretch) |
| High-range Rollett K, least from 0.5 to 8 GHz, transistors | at least 1 | 4298.5 |  | ff_cold high_range=1 | 4298.5 | 5564.7 | met on the schematic |
| High-range magnitude of delta, largest from 0.5 to 8 GHz, transistors | at most 1 | 0.13553 |  | ss_hot high_range=1 | 0.11738 | 0.13553 | met on the schematic |
| Low-range Rollett K, least from 0.5 to 8 GHz, transistors | at least 1 | 3302.2 |  | ff_cold high_range=0 | 3302.2 | 8012.7 | met on the schematic |
| Low-range magnitude of delta, largest from 0.5 to 8 GHz, transistors | at most 1 | 0.12799 |  | ss_hot high_range=0 | 0.10854 | 0.12799 | met on the schematic |
| Model output power against the extracted core at the high-range P1dB drive, magnitude | at most 0.5 | 0.094809 | dB | ff_cold | 0.008123 | 0.094809 | met on the schematic |
| High-range IMD3 at 6 dBm total output, tones 5 MHz apart, from the model | at most -25 | -28.889 | dBc | tt | -31.878 | -28.889 | met on the schematic |
| High-range PAE 6 dB below P1dB, from the model | at least 10 | 13.049 | % | ff_cold | 13.049 | 14.8 | met on the schematic (stretch) |
| Common-mode ringing decay 10 ns after a kick at the drains, both ranges, transistors | at least 20 | 58.078 | dB | ss_hot high_range=0 | 58.078 | 96.558 | met on the schematic |
| Auxiliary stage mean current over the whole low-range drive sweep, transistors | at least -0.01, at most 0.1 | 0.0016864 | mA | ss_hot high_range=0 | 0.0016864 | 0.016578 | met on the schematic |
| Auxiliary stage idle current in the low range, where its gate bias is grounded, transistors | at most 10 | 0.018863 | uA | ff_hot high_range=0 | 0.0010989 | 0.018863 | met on the schematic |
| Largest gate or cascode bias error 1 us after a 1 us supply ramp, both ranges, transistors | at most 10 | 0.31 | mV | ss_cold high_range=0 | 0.0003 | 0.31 | met on the schematic |
| Largest gate or cascode bias error 1 us after RANGE flips, from either range, transistors | at most 10 | 0.2453 | mV | ss_hot high_range=0 | 0.0117 | 0.2453 | met on the schematic |
| Largest g5v0d10v5 cascode or load-switch gate-to-drain or gate-to-source voltage in the high-range drive sweep, against the 5.5 V gate rating of the SKY130 documentation (Device Details, 5.0V/10.5V NMOS and PMOS FET), transistors | at most 5.5 | 4.906 | V | ff_hot high_range=1 | 3.0856 | 4.906 | met on the schematic |
| Largest g5v0d10v5 cascode or load-switch gate-to-drain or gate-to-source voltage in the low-range drive sweep, against the 5.5 V gate rating of the SKY130 documentation (Device Details, 5.0V/10.5V NMOS and PMOS FET), transistors | at most 5.5 | 4.4735 | V | ff_cold high_range=0 | 2.8039 | 4.4735 | met on the schematic |
| Low-range PAE at 6 dBm output, typical, 8 mismatch samples, shows the tail mirror's mismatch does not starve the main stage, transistors | at least 8 | 11.018 | % | tt high_range=0 sample 3 | 11.018 | 11.255 | met on the schematic |
| Auxiliary stage mean current over the low-range drive sweep, typical, 8 mismatch samples, shows the tail mirror's mismatch does not turn the auxiliary stage on, transistors | at least -0.01, at most 0.1 | 0.0015158 | mA | tt high_range=0 sample 4 | 0.0015158 | 0.002869 | met on the schematic |
| Combining transformer loss at 2.44 GHz into 50 ohm, coils alone | at most 1.2 | 0.87943 | dB | ff_cold | 0.87206 | 0.87943 | met on the schematic |

`signoff/pending` stands as follows.

```
# Open items of Ustra. Each row is still run and printed by signoff.
ustra:faults:bias_taps_swapped  listed miss: the main and auxiliary stages are the same circuit (48 common-source fingers, 96 cascode fingers, the same DC blocks and gate resistors), so exchanging their gate biases only exchanges their names; on the extracted core the model's IMD3 at 6 dBm moves by 0.2 to 1.0 dB, through the two stages' different cascode biases, and stays within -25 dBc at every corner (worst -28.65 dBc at ss_cold, against -29.06 dBc without the fault); main_bias_on_aux is the circuit fault that moves the model, and the same patch in the low range (bias_taps_swapped_low_range) is caught by aux_idle_low
```

## 5 Use

The project needs ngspice, Magic, Icarus Verilog, Verilator (lint only),
Python 3 (the Makefile makes its own virtual environment in build/venv with
numpy, pytest and matplotlib) and the machine's sign-off command `signoff`, which judges every row of the specification over
the corners and checks the drawn core. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `make check` prints.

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
| `make layout` | Draws the core into build/layout |
| `make core` | Draws the core, runs drc, lvs, pex and the block rows of `signoff/core.toml`, then a short sweep at tt on the extraction |
| `make crossings` | Each bench once at the crossing corners of `sweeps/crossings.toml`, then the high-range sweep at ss_cold and ff_hot with every winding 10 % low and 10 % high, outside sign-off |
| `make interstage RANGE=low` | Admittance at the driver drains and the main gates, and of each block alone, with the interstage resonance, at the five corners in the extracted and the schematic view |
| `make imd3` | Transistor two-tone IMD3 against output power at the five corners, outside sign-off |
| `make model` | Fits the model at the five corners in both ranges on the extracted core, writes model/tables and prints each run's figures |
| `make twotone POUT=6` | Drives the model with two tones 5 MHz apart at POUT dBm total output and prints IMD3 (high range and tt unless `RANGE=` and `CORNER=` say otherwise) |
| `make datasheet` | Builds doc/datasheet.md and its plots from the last whole run of `signoff run signoff/ustra.toml` and the transistor IMD3 record |

The model (`model/ustra_model.sv`) is a real-number SystemVerilog block with
the complex envelopes of the source and of the load voltage as its ports and
one table per range and corner. An SoC team instantiates it with its
`TABLE` parameter set to one of the files in model/tables. Its equations,
fit and results are in the record of the complex-envelope model.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block |
| layout/ | Magic script of the drawn core and the script of its picture |
| benches/ | ngspice decks named after the benches of the configurations |
| python/ustra_measure/ | Tone, P1dB, PAE, AM-AM and IMD3 measurements in numpy |
| python/ustra_model/ | The model's fit, its Icarus runs and the two-tone command |
| python/ustra_datasheet/ | The datasheet generator |
| model/ | The SystemVerilog model, its testbench and the generated tables |
| tests/ | pytest tests of the measurements, and the planted faults in tests/cases/faults |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| sweeps/ | Configurations of the runs outside sign-off |
| doc/ | Design review table, records of the runs outside sign-off, notes on design failures, the picture of the core |
