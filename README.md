# grulna

grulna is a 3 to 6 GHz SiGe HBT low-noise amplifier hard macro on IHP SG13G2. It is the
room-temperature stage after the cryostat output in the readout receiver of a many-channel qubit
control and digitizer chip. It draws about 10 mW from 1.2 V, and its bias is trimmed once at test
so that every channel runs at the same collector current.

The first stage is an inductively degenerated common-emitter npn13G2 stage, as in cryogenic SiGe
readout LNAs. Q1 is five Nx = 10 instances at 5 mA (1.59 mA/um2), on the flat part of the Fmin
curve. The bare device's optimum source resistance at that size is about 105 ohm, not 50 ohm.
The count that gives 50 ohm (nine instances) carries so much Cbc that its Miller share uses up
the input capacitance the 2.8 nH base inductor can resonate, and the gain fell to 15.3 dB. A small
base-emitter MIM (Cex) restores the input resonance, and with Cex and Le the optimum moves to
75 + j85 ohm with an Fmin of 0.34 dB (`make q1-device`, doc/runs/q1_device_tt.txt). The second
stage is a shunt-feedback common-emitter stage that sets the 50 ohm output. A PTAT bias holds
each collector current proportional to absolute temperature, and a collector-current servo sets
each stage's current from a resistor ratio, so the kit's HBT mismatch does not reach Q1's
current. A 4-bit DAC trims the reference at 27 C.

## 1. Block diagram

The signal path runs left to right. The four inductors are lumped models outside the drawn core,
grulna_core, whose edge is the dotted frame.

```
                          L1 from C1 to VCC1           L2 from C2 to VCC2
             Lb 2.8n          LLLL                         LLLL
 RFIN ─pad──LLLL─┐       ┌┈┈┈┈┈┴┈┈┴┈┈┈┈┈ grulna_core ┈┈┈┈┈┈┴┈┈┴┈┈┈┈┈┈┈┈┈┈┐
                 └── IN1 ┤ grulna_stage1 ──C1── grulna_stage2 ──C2── Cout ├── RFOUT
 VSSRF ──LLLL─────── E1  ┤ Q1 x5, Cex, Cin      Q2 x3, Rf·Cf, Cc          ┊
           Le            ┊      ▲ VB1                ▲ VB2                ┊
                         ┊ grulna_bias: PTAT core, start-up, sinks,       ├── ITEST
 TRIM[3:0] ──────────────┤ Rs/Rref rows, servos sensing VCC1 and VCC2     ┊
 VDD, VSS ───────────────┤      ▲ IM                                      ┊
                         ┊ grulna_trimdac (4 bits, 3 % LSB)    VDD decap  ┊
                         └┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┘
```

The inductors are Lb = 2.8 nH, Le = 0.468 nH (sized net of the 50 pH ground pin and of about
2 pH of drawn emitter plate), L1 = 1.4 nH and L2 = 5.76 nH, each with a Q of 10 at 5 GHz.

## 2. Pins

The macro has the pins below. Every pin is at core level; pads and ESD belong to the host chip.

| Pin       | Direction | Function                                                               |
|-----------|-----------|------------------------------------------------------------------------|
| RFIN      | input     | RF input, 50 ohm, DC-blocked inside the macro                          |
| RFOUT     | output    | RF output, 50 ohm, DC-blocked inside the macro                         |
| VDD       | supply    | 1.14 to 1.26 V                                                         |
| VSSRF     | ground    | return of Le only, kept with the ground of RFIN                        |
| VSS       | ground    | stage 2, bias and substrate                                            |
| TRIM[3:0] | input     | trim code, CMOS levels to VDD, static after test                       |
| ITEST     | output    | 1:1 copy of the reference current, read between 0.6 V and VDD - 0.1 V, tied to VDD in use |

The drawn core, grulna_core, has the ports IN1, E1, C1, VCC1, C2, VCC2, RFOUT, VDD, VSS,
TRIM3 to TRIM0 and ITEST, all labelled on metal at its edge.

## 3. Results

All figures below come from the extracted core: grulna_core drawn in Magic and extracted with
its wiring capacitance, with the four inductors, the pad models, 50 pH in each ground pin and
1 nH with 0.5 ohm in the VDD pin, simulated in ngspice with the kit's corner models. They are
from one `signoff run signoff/grulna.toml` on 2026-12-22, whose tables are kept in
`doc/runs/signoff_corners.md` and `doc/runs/signoff_table.md` (`make record`). The corners are
tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C), ff_cold (1.26 V, -40 C), ss_cold (1.14 V, -40 C) and
ss_fastrc (1.14 V, 85 C, slow transistors with fast resistors and capacitors), each at its own
trim code. The run ends `SIGNOFF PASS`.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ss_fastrc |
|---|---|---|---|---|---|---|
| Gain at 4.5 GHz (dB) | >= 16 | 18.46 | 18.15 | 18.67 | 18.48 | 16.65 |
| Gain ripple, 3 to 6 GHz (dB) | <= 3.0 | 2.44 | 2.88 | 2.03 | 2.83 | 2.50 |
| Noise figure, worst in band (dB) | <= 4.0 | 2.77 | 3.56 | 2.05 | 2.45 | 3.69 |
| S11, worst in band (dB) | <= -5 | -6.02 | -6.39 | -5.38 | -6.35 | -7.21 |
| S22, worst in band (dB) | <= -10 | -14.3 | -13.2 | -14.7 | -13.3 | -15.4 |
| Least K, 0.1 to 20 GHz | > 1 | 2.99 | 3.03 | 2.94 | 2.93 | 3.52 |
| Least B1, 0.1 to 20 GHz | > 0 | 0.029 | 0.037 | 0.022 | 0.037 | 0.024 |
| Tone gain after power-up (dB) | >= 16 | 18.34 | 18.03 | 18.55 | 18.35 | 16.53 |
| Least bias loop phase margin (deg) | >= 45 | 76 | 84 | 62 | 76 | 83 |
| Reference after a supply ramp, share | >= 0.7 | 1.02 | 0.93 | 1.13 | 0.94 | 1.13 |
| Q1 current after trim, worst (%) | <= 4.0 | 2.54 | 2.45 | 3.27 | - | - |
| Model gain against transistors (dB) | <= 1.0 | 0.10 | 0.12 | 0.08 | 0.11 | 0.10 |

The trim figures are taken at 27 C at the process of each corner, over 20 mismatch samples at
each of 1.14, 1.20 and 1.26 V. Before trim, Q1's current spread from -13.3 % to +20.7 % of its
5.0 mA target over the same samples. A longer run outside CI (`make trim-mc`,
doc/runs/trim_mc.txt, 200 fixed-seed samples at each of the nine conditions) trimmed 1799 of
1800 samples to within 3.27 % (mean 0.93 %, sigma 0.65 %) from a spread of -19.2 % to +24.6 %
before trim. No sample was refused, and one (ff_cold, 1.20 V, seed 138) failed in ngspice at
its first operating point and has no figure. The trim tester now takes a failed op again from
the state that a supply ramp settles to, and that sample trims to 1.24 % (`make trim-seeds`,
doc/runs/trim_seeds.txt, seeds 1 to 145 at ff_cold and 1.20 V, all trimmed). At the typical corner the supply power
is 10.15 mW (limit 19 mW), the average noise figure over the band is 2.15 dB (stretch limit
3.0 dB), and IIP3 at 4.5 GHz from a two-tone transient is -17.4 dBm (stretch limit -18 dBm).

The model row compares the Verilog-A model (model/, one module for the input network and one
for each stage) with the transistors at 4.5 GHz. Its elements are fitted at each corner from
block testbenches on the extracted core in use, and its noise figure lies 0.1 to 0.25 dB below
the transistors' over the band. The datasheet describes the model and plots it against the
transistors. The sign-off plants two circuit faults, and each fails its row: L1 and L2 swapped
at the top level take S22 to -3.1 dB at tt and move the model's gain from 18.57 to 17.90 dB
(`make model-fault`, doc/runs/model_fault.txt), and the start-up resistor drawn to VSS in
place of VDD leaves the bias core off after power-up at tt, ff_cold and ss_cold (reference below
0.001 of its design value), which fails the start-up row.

Each block's shortest benches were also run once at the crossings of the specification's
ranges, outside CI (`make crossings`, doc/runs/crossings.txt, extracted core). Every row holds
fast and hot at 1.14 V and with slow HBTs and fast passives at -40 C. With fast HBTs and slow
passives the ripple is 3.23 dB (1.26 V, -40 C) and 3.19 dB (1.14 V, 85 C), and at ss_hot with
no VDD pin inductance it is 3.19 dB. The first two lose gain at 3 GHz and the third at 6 GHz,
and three recorded retunes of L2, Lb and L1 (`make crossing-attempts`,
doc/runs/crossing_attempts.txt) trade one end of the band against the other, with best figures
of 3.15, 3.11 and 2.78 dB. These three misses of the 3.0 dB ripple row stand in
`signoff/pending`. With 0.3 ohm in series with the Rs1 bank on the schematic, Q1's current moves
by -0.99 %.

The drawn core is 602.7 um by 592.0 um (0.357 mm2, the core sign-off's grulna_core.area_um2).
`signoff run signoff/grulna_core.toml` ends `SIGNOFF PASS`: zero DRC errors in the kit's
KLayout deck, an LVS match against netlist/grulna_core.spice, gain at 4.5 GHz from 16.65 to
18.67 dB over the five corners, and a planted layout fault that swaps VB1 and VB2 at the stages,
which LVS refuses. Its picture is doc/grulna_core.png (`make picture`). Its supply feeds run on
TopMetal1, and doc/routes.rst counts them by hand from the layout scripts: each feed drops at
most 15 mV at 85 C and stays within the kit's electromigration limits.

![grulna_core layout](doc/grulna_core.png)

The design was retuned with the wiring loads of the drawn stages and then on the extracted
core. The schematic targets set for that retune (gain at least 17.0 dB, ripple at most 2.5 dB,
S11 at most -6.0 dB and noise figure at most 3.6 dB at every corner) were not all reached. The
table above shows the extracted figures against the rows. The bare schematics, which carry no
wiring loads since the core is drawn, read S11 of -4.7 dB at ff_cold and 3.07 dB of ripple at
ss_cold (`signoff sim signoff/grulna.toml sp noise --schematic`, not kept), because the input
and interstage were tuned with the drawn wiring in place.

The [grulna datasheet](doc/datasheet.rst) gives these results with the pins, the trim flow,
the model and the area.

## 4. Set-up

Required tools, as installed on the build machine: `signoff` (the project's sign-off), ngspice
45 with libngspice, OpenVAF, xschem, Magic, Netgen, KLayout with its Python module in
`$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11. The sign-off
verdict is the last line that `signoff run` prints, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

Two commands do the set-up on a fresh machine:

```
make          # netlists from xschem, the drawn core, Python environment, typical benches
make test     # pytest on the trim procedure, RF figures, model fit, loop probe and ngspice back end
```

`make signoff` runs the sign-off of the whole macro, and `make layout` draws the core into
`build/layout/grulna_core.gds`. The design runs kept out of CI are `make q1-device`,
`make crossings`, `make crossing-attempts`, `make model-fault` and `make trim-mc`, each recorded
in `doc/runs/`, and `make iip3` records the sign-off's two-tone run alone. `make record` copies the tables of the last sign-off runs into
`doc/runs/`, and `make plots` draws the datasheet's curves from the last sign-off run.
`make picture` and `make schematics` draw the layout and the two stage schematics, and the
latter needs `xvfb-run` (Debian packages xvfb and xauth). CI runs `.ci/run`, which installs what
it uses, builds the netlists and the core, runs `make test` and then `signoff run` on every
configuration in `signoff/`. numpy, scipy, scikit-rf, pytest, matplotlib and pillow come from
PyPI into `build/venv`.

## 5. Files

The project is laid out as below.

| Path      | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| xschem/   | leaf cell schematics (stage 1, stage 2, bias, trim DAC)         |
| netlist/  | top level, drawn core, lumped inductor model, testbench pad     |
| layout/   | Magic script of the core (one file a block), npn and GDS steps  |
| model/    | Verilog-A model, one module for the input network and each stage |
| benches/  | ngspice testbenches, their post scripts, design and crossing runs |
| grulna/   | Python package: trim procedure, tester back end, RF figures, model fit |
| signoff/  | sign-off configurations, locked limits, pending list            |
| tests/    | pytest tests, their inputs and the planted faults               |
| doc/      | datasheet, design review table, design failure notes, recorded runs, plots |
