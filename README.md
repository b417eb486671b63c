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

All figures below come from the schematic netlists of the four cells, simulated in ngspice
with the kit's corner models. They are from one `signoff run signoff/grulna.toml` on
2026-12-21, whose table is kept in `doc/runs/signoff_table.md` (`make record`). No figure
comes from an extracted layout yet, and the Verilog-A model is not built yet. The corners
are tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C), ff_cold (1.26 V, -40 C) and ss_cold
(1.14 V, -40 C), each at its own trim code.

| Figure                                           | Limit   | tt    | ss_hot | ff_cold | ss_cold |
|--------------------------------------------------|---------|-------|--------|---------|---------|
| Gain at 4.5 GHz (dB)                             | >= 16   | 17.1  | 16.8   | 17.2    | 17.1    |
| Gain ripple, 3 to 6 GHz (dB)                     | <= 3.0  | 2.36  | 2.86   | 1.90    | 2.76    |
| Noise figure, worst in band (dB)                 | <= 4.0  | 2.75  | 3.63   | 1.99    | 2.50    |
| S11, worst in band (dB)                          | <= -5   | -6.5  | -6.3   | -5.8    | -6.6    |
| S22, worst in band (dB)                          | <= -10  | -12.5 | -12.2  | -12.1   | -12.2   |
| Least K, 0.1 to 20 GHz                           | > 1     | 3.58  | 3.62   | 3.55    | 3.53    |
| Least B1, 0.1 to 20 GHz                          | > 0     | 0.030 | 0.038  | 0.023   | 0.038   |
| Tone gain after power-up (dB)                    | >= 16   | 17.0  | 16.7   | 17.1    | 16.9    |
| Least bias loop phase margin (deg)               | >= 45   | 75    | 83     | 62      | 76      |
| Reference after a supply ramp, share of design   | >= 0.7  | 1.00  | 0.92   | 1.10    | 0.92    |
| Q1 current after trim, worst of 60 samples (%)   | <= 4.0  | 2.78  | 2.27   | 2.72    | -       |

The trim figures are taken at 27 C at the process of each corner, over 20 mismatch samples at
each of 1.14, 1.20 and 1.26 V. Before trim, Q1's current spread from -14.8 % to +23.2 % of its
5.0 mA target over the same samples. At the typical corner the supply power is 9.39 mW (limit
19 mW), and the average noise figure over the band is 2.05 dB (stretch limit 3.0 dB). IIP3 at
4.5 GHz is -17.8 dBm (stretch limit -18 dBm) from `make iip3`, a two-tone run outside CI
recorded in `doc/runs/iip3_tt.txt`. The model's gain against the transistors has no figure
yet and stands in `signoff/pending` with every other part not built yet.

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
