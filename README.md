# grulna

grulna is a 3 to 6 GHz SiGe HBT low-noise amplifier hard macro on IHP SG13G2. It is the
room-temperature stage after the cryostat output in the readout receiver of a many-channel qubit
control and digitizer chip. It draws about 9.4 mW from 1.2 V, and its bias is trimmed once at
test so that every channel runs at the same collector current.

The first stage follows the technique of cryogenic SiGe readout LNAs. Its npn13G2 runs at the
minimum-noise current density, with its emitter count chosen so that the optimum source
resistance is near 50 ohm, and inductive emitter degeneration sets the real part of the input
impedance. The second stage is a shunt-feedback common-emitter stage that sets the 50 ohm
output. A PTAT bias holds each collector current proportional to absolute temperature, and a
collector-current servo sets each stage's current from a resistor ratio, so the kit's HBT
mismatch does not reach Q1's current. A 4-bit DAC trims the reference at 27 C.

## 1. Block diagram

The signal path runs left to right. The four inductors are lumped models outside the drawn core.

```
             Lb 2.8 nH                L1 || Rd1                     L2 || Rd2
 RFIN ──pad──LLLL──┐           ┌──────LLLL──VCC1           ┌──────LLLL──VCC2
                   │           │                           │
            ┌──────┴───────────┴──┐  C1   ┌────────────────┴─────┐
            │ grulna_stage1       ├───────┤ grulna_stage2        ├──── RFOUT
            │ Q1, Cin, Rb1        │       │ Q2, Cc, Rf + Cf, Cout│
            └──┬─────────────┬────┘       └───────────┬──────────┘
               E1            VB1                      VB2
               │              │                        │
             Le LLLL   ┌──────┴────────────────────────┴──────┐
               │       │ grulna_bias                          │──── ITEST
             VSSRF     │ PTAT core, start-up, master diode,   │
                       │ sinks, Rs/Rref pairs, two servos     │
                       └──────┬───────────────────────────────┘
                              │ IM, VBP
                       ┌──────┴──────────┐
          TRIM[3:0] ───┤ grulna_trimdac  │
                       └─────────────────┘
```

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

## 3. Results

RESULTS

## 4. Set-up

Required tools, as installed on the build machine: `signoff` (the project's sign-off), ngspice
45 with libngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11. The
sign-off verdict is the last line that `signoff run` prints, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

Two commands do the set-up on a fresh machine:

```
make          # netlists from xschem, Python environment, typical-corner testbenches
make test     # pytest on the trim procedure, RF figures, loop probe and ngspice back end
```

`make signoff` runs the whole sign-off, `make iip3` the two-tone linearity run that is kept out
of CI. CI runs `.ci/run`, which installs what it uses, runs `make test` and then `signoff run` on
every configuration in `signoff/`. numpy, scipy, scikit-rf, pytest and matplotlib come from PyPI
into `build/venv`.

## 5. Files

The project is laid out as below.

| Path      | Contents                                                       |
|-----------|----------------------------------------------------------------|
| xschem/   | leaf cell schematics (stage 1, stage 2, bias, trim DAC)        |
| netlist/  | top level, lumped inductor model, testbench pad model          |
| benches/  | ngspice testbenches and their post scripts                     |
| grulna/   | Python package: trim procedure, tester back end, RF figures    |
| signoff/  | sign-off configuration, locked limits, pending list            |
| tests/    | pytest tests and their inputs                                  |
| doc/      | design review table, design failure notes, recorded runs       |
