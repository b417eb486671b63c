# grulna

grulna is a 3 to 6 GHz SiGe HBT low-noise amplifier hard macro on IHP SG13G2. It is the
room-temperature stage after the cryostat output in the readout receiver of a many-channel qubit
control and digitizer chip. It draws about 9.5 mW from 1.2 V, and its bias is trimmed once at
test so that every channel runs at the same collector current.

The first stage is an inductively degenerated common-emitter npn13G2 stage, as in cryogenic SiGe
readout LNAs. Q1 is five Nx = 10 instances at 5 mA (1.59 mA/um2), on the flat part of the Fmin
curve. The bare device's optimum source resistance at that size is about 105 ohm, not 50 ohm.
The count that gives 50 ohm (nine instances) carries so much Cbc that its Miller share uses up
the input capacitance that the base inductor of that cut (2.8 nH) could resonate, and the gain
fell to 15.3 dB. A small base-emitter MIM (Cex) restores the input resonance, and with Cex and Le
the optimum moves to 61 + j81 ohm with an Fmin of 0.34 dB (`make q1-device`,
doc/runs/q1_device_tt.txt). L1 lands on a small MIM capacitor Ct1 damped by Rt1, whose feed
Cbyp1 holds at RF ground, so the stage-1 load that flattens the band is set on chip and not by
the supply. The second stage is a shunt-feedback common-emitter stage at 2.5 mA that sets the
50 ohm output. Both stages sit under one TopMetal2 RF ground plane with a ground landing beside
each RF port. A PTAT bias holds each collector current proportional to absolute temperature,
and a collector-current servo sets each stage's current from a resistor ratio, so the kit's HBT
mismatch does not reach Q1's current. A 4-bit DAC trims the reference at 27 C.

## 1. Block diagram

The signal path runs left to right. The four inductors are lumped models outside the drawn core,
grulna_core, whose edge is the dotted frame.

```
                          L1 from C1 to VCC1           L2 from C2 to VCC2
            Lb 1.72n          LLLL                         LLLL
 RFIN ─pad──LLLL─┐       ┌┈┈┈┈┈┴┈┈┴┈┈┈┈┈ grulna_core ┈┈┈┈┈┈┴┈┈┴┈┈┈┈┈┈┈┈┈┈┐
                 └── IN1 ┤ grulna_stage1 ──C1── grulna_stage2 ──C2── Cout ├── RFOUT
 VSSRF ─┬─LLLL────── E1  ┤ Q1 x5, Cex, Cin      Q2 x3, Rf·Cf, Cc          ┊
        │ Le             ┊ Ct1, Rt1, Cbyp1      Cbyp2                     ┊
        └──── route ──── ┤ RF ground plane under both stages (VSS) ──────┤── route ── VSSOUT
                         ┊      ▲ VB1                ▲ VB2                ┊
                         ┊ grulna_bias: PTAT core, start-up, sinks,       ├── ITEST
 TRIM[3:0] ──────────────┤ Rs/Rref rows, servos sensing VF1 and VCC2      ┊
 VDD, VSS ───────────────┤      ▲ IM                                      ┊
                         ┊ grulna_trimdac (4 bits, 3 % LSB)    VDD decap  ┊
                         └┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┘
```

The inductors are Lb = 1.72 nH, Le = 0.333 nH (sized net of the 50 pH ground pin and of about
2 pH of drawn emitter plate), L1 = 1.8 nH and L2 = 3.9 nH, each with a Q of 10 at 5 GHz.

## 2. Pins

The macro has the pins below. Every pin is at core level; pads and ESD belong to the host chip.

| Pin       | Direction | Function                                                               |
|-----------|-----------|------------------------------------------------------------------------|
| RFIN      | input     | RF input, 50 ohm, DC-blocked inside the macro                          |
| RFOUT     | output    | RF output, 50 ohm, DC-blocked inside the macro                         |
| VDD       | supply    | 1.14 to 1.26 V                                                         |
| VSSRF     | ground    | RF ground beside RFIN, return of Le, on the RF ground plane            |
| VSSOUT    | ground    | RF ground beside RFOUT, on the RF ground plane                         |
| VSS       | ground    | bias, DAC and substrate, joined to the RF ground plane in the core     |
| TRIM[3:0] | input     | trim code, CMOS levels to VDD, static after test                       |
| ITEST     | output    | 1:1 copy of the reference current, read between 0.6 V and VDD - 0.1 V, tied to VDD in use |

The drawn core, grulna_core, has the ports IN1, E1, C1, VCC1, C2, VCC2, RFOUT, VDD, VSS,
TRIM3 to TRIM0 and ITEST, all labelled on metal at its edge. Its one ground net VSS has three
landings: beside RFIN for VSSRF and under Q2 beside RFOUT for VSSOUT, both on the TopMetal2
plane, and the bias corner for VSS. The macro netlist carries each pin's counted route to the
plane (the datasheet, section 8).

## 3. Results

All figures below come from the extracted core: grulna_core drawn in Magic and extracted with
its wiring capacitance, with the four inductors, the pad models, the counted routes of the ground
and supply pins (datasheet, section 8.5), 50 pH in each ground pin, a 2 nH join between the
host's input and output grounds, and 1 nH with 0.5 ohm in the VDD pin, simulated in ngspice with
the kit's corner models. They are from one `signoff run signoff/grulna.toml` on 2026-12-22,
whose tables are kept in `doc/runs/signoff_corners.md` and `doc/runs/signoff_table.md`
(`make record`). The corners are tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C), ff_cold (1.26 V,
-40 C), ss_cold (1.14 V, -40 C) and ss_fastrc (1.14 V, 85 C, slow transistors with fast
resistors and capacitors), each at its own trim code. The run ends `@VERDICT@`.

@TABLE@

@TRIM@

@MODEL@

The benches were also run once at the crossings of the specification's ranges and at both ends
of the host's settings, outside CI (`make crossings`, doc/runs/crossings.txt, extracted core):
fast and hot at 1.14 V, fast HBTs with slow passives at both ends, slow HBTs with fast passives
in the cold, and at the five corners the VDD pin at 0 and 2 nH, the RFIN pad and ESD at 50 and
150 fF, and the join of the two RF grounds at zero and 2 nH. @CROSSINGS@ With 0.3 ohm in series
with the Rs1 bank on the schematic, Q1's current moves by -0.99 %.

The drawn core is 602.7 um by 592.0 um (0.357 mm2, the core sign-off's grulna_core.area_um2).
`signoff run signoff/grulna_core.toml` ends `@COREVERDICT@`: zero DRC errors in the kit's
KLayout deck, an LVS match against netlist/grulna_core.spice, gain at 4.5 GHz from @COREGAIN@
over the five corners, and a planted layout fault that swaps VB1 and VB2 at the stages, which
LVS refuses. Its picture is doc/grulna_core.png (`make picture`). Both stages sit under one
TopMetal2 RF ground plane, slotted as the kit requires, and the supplies are fed on TopMetal1.
The datasheet (section 8.5) counts every route by hand from the layout scripts: each supply
feed drops at most 20 mV at 85 C within the kit's electromigration limits, and each RF return
is at most 0.1 ohm. Only Q2's return meets the 30 pH budget, and the returns of Ct1, Cbyp1,
Cbyp2 and the decoupling cross 46 to 75 pH of the plane. The extraction holds capacitance only,
so the macro netlist carries the counted routes of the pins, and signoff's resistance
extraction, which can't count them, stands in `signoff/pending` as a tool row.

![grulna_core layout](doc/grulna_core.png)

The design targets of this revision (gain at least 17.0 dB, ripple at most 2.5 dB, noise figure
at most 3.6 dB, S11 at most -6.0 dB and S22 at most -12 dB on the extracted core at every
corner and crossing) are met. The power target of 9.5 mW at tt is not: the design draws
@POWER@, and three recorded attempts are in grulna design failures (note
6.4). After power-up both stage currents are within 1 % of their final values by @SETTLE@
(`make settling`, doc/runs/tran_settling.txt).

The [grulna datasheet](doc/datasheet.rst) gives these results with the pins, the trim flow,
the model, the routes and the area.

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
`make crossings`, `make crossing-attempts`, `make model-fault`, `make trim-mc`, `make trim-seeds`
and `make settling`, each recorded in `doc/runs/`, and `make iip3` records the sign-off's
two-tone run alone. `make record` copies the tables of the last sign-off runs into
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
