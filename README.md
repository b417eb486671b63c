# grulna

grulna is a 3 to 6 GHz SiGe HBT low-noise amplifier hard macro on IHP SG13G2. It is the
room-temperature stage after the cryostat output in the readout receiver of a many-channel qubit
control and digitizer chip. It draws about 10 mW from 1.2 V, and its bias is trimmed once at test
so that every channel runs at the same collector current.

The first stage is an inductively degenerated common-emitter npn13G2 stage, as in cryogenic SiGe
readout LNAs. Q1 is five Nx = 10 instances at 5 mA (1.59 mA/um2), on the flat part of the Fmin
curve. The bare device's optimum source resistance at that size is about 105 ohm, not 50 ohm: the
count that gives 50 ohm (nine instances) carries so much Cbc that its Miller share uses up the
input capacitance the 2.8 nH base inductor can resonate, and the gain fell to 15.3 dB. A small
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

RESULTS

## 4. Set-up

Required tools, as installed on the build machine: `signoff` (the project's sign-off), ngspice
45 with libngspice, xschem, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, the
IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11. The sign-off verdict is the last
line that `signoff run` prints, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

Two commands do the set-up on a fresh machine:

```
make          # netlists from xschem, the drawn core, Python environment, typical benches
make test     # pytest on the trim procedure, RF figures, loop probe and ngspice back end
```

`make signoff` runs the sign-off of the whole macro, and `make layout` draws the core into
`build/layout/grulna_core.gds`. The design runs kept out of CI are `make q1-device`,
`make crossings` and `make iip3`, and `make record` copies the tables of the last sign-off runs
into `doc/runs/`. CI runs `.ci/run`, which installs what it uses, builds the netlists and the
core, runs `make test` and then `signoff run` on every configuration in `signoff/`. numpy,
scipy, scikit-rf, pytest and matplotlib come from PyPI into `build/venv`.

## 5. Files

The project is laid out as below.

| Path      | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| xschem/   | leaf cell schematics (stage 1, stage 2, bias, trim DAC)         |
| netlist/  | top level, drawn core, lumped inductor model, testbench pad     |
| layout/   | Magic script of the core (one file a block), npn and GDS steps  |
| benches/  | ngspice testbenches, their post scripts, design and crossing runs |
| grulna/   | Python package: trim procedure, tester back end, RF figures     |
| signoff/  | sign-off configurations, locked limits, pending list            |
| tests/    | pytest tests, their inputs and the planted layout fault         |
| doc/      | design review table, design failure notes, recorded runs, plots |
