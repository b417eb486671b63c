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
 TRIM[3:0], EN, LP ─────┤ Rs/Rref rows, servos sensing VF1 and VCC2      ┊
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
| EN        | input     | enable, CMOS levels to VDD; low turns the whole macro off               |
| LP        | input     | low-power mode, CMOS levels to VDD; high lowers both stage currents     |
| TRIM[3:0] | input     | trim code, CMOS levels to VDD, static after test, kept by the host      |
| ITEST     | output    | 1:1 copy of the reference current, read between 0.6 V and VDD - 0.1 V, tied to VDD in use |

The drawn core, grulna_core, has the ports IN1, E1, C1, VCC1, C2, VCC2, RFOUT, VDD, VSS, EN,
LP, TRIM3 to TRIM0 and ITEST, all labelled on metal at its edge. Its one ground net VSS has three
landings: beside RFIN for VSSRF and under Q2 beside RFOUT for VSSOUT, both on the TopMetal2
plane, and the bias corner for VSS. The macro netlist carries each pin's counted route to the
plane (the datasheet, section 8).

## 3. Results

All figures below come from the extracted core: grulna_core drawn in Magic and extracted with
its wiring capacitance, with the four inductors, the pad models, the counted routes of the ground
and supply pins (datasheet, section 8.5), 50 pH in each ground pin, a 2 nH join between the
host's input and output grounds, and 1 nH with 0.5 ohm in the VDD pin, simulated in ngspice with
the kit's corner models. They are from the `signoff run signoff/grulna.toml` of the clean-clone `.ci/run` of 2026-12-24 at commit 7d02f15,
whose tables are kept in `doc/runs/signoff_corners.md` and `doc/runs/signoff_table.md`
(`make record`). The core has been drawn since with shorter slots in its RF ground plane
(grulna design failures, note 5.10); its extraction differs from that run's by 1.4 fF at most,
C2 to VSS. The clean-clone `.ci/run` of 2026-12-25 at commit ff8deaa, on the present extracted core, ends
with the same verdicts; it moved the figures of the table below by 0.03 dB at most and Rollett
K by 0.01, and the others not at the precision printed (S11 at ff_cold -6.89 dB against
-6.87 dB), and those of section 4 as little (LP S11 at ff_cold -5.22 dB against -5.19 dB).
The corners are tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C), ff_cold (1.26 V,
-40 C), ss_cold (1.14 V, -40 C) and ss_fastrc (1.14 V, 85 C, slow transistors with fast
resistors and capacitors), each at its own trim code. The run ends `SIGNOFF OPEN`: every row of the specification is
met, and the one miss, the project's own wake-up row of the gain at ss_cold (section 4), stands
in `signoff/pending`.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ss_fastrc |
|---|---|---|---|---|---|---|
| Gain at 4.5 GHz (dB) | >= 16 | 18.99 | 18.24 | 19.61 | 18.57 | 17.56 |
| Gain ripple, 3 to 6 GHz (dB) | <= 3.0 | 1.73 | 1.73 | 1.80 | 1.65 | 2.28 |
| Noise figure, worst in band (dB) | <= 4.0 | 2.03 | 2.66 | 1.48 | 1.78 | 2.70 |
| S11, worst in band (dB) | <= -5 | -7.64 | -8.52 | -6.87 | -7.89 | -8.41 |
| S22, worst in band (dB) | <= -10 | -14.1 | -13.3 | -14.3 | -13.4 | -14.7 |
| Least K, 0.1 to 20 GHz | > 1 | 4.31 | 4.30 | 4.32 | 4.21 | 4.91 |
| Least B1, 0.1 to 20 GHz | > 0 | 0.040 | 0.050 | 0.031 | 0.051 | 0.032 |
| Tone gain after power-up (dB) | >= 16 | 18.88 | 18.15 | 19.47 | 18.47 | 17.46 |
| Least bias loop phase margin (deg) | >= 45 | 82 | 82 | 58 | 81 | 83 |
| Reference after a supply ramp, share | >= 0.7 | 1.04 | 0.95 | 1.15 | 0.94 | 1.15 |
| Q1 current after trim, worst (%) | <= 4.0 | 2.29 | 2.64 | 3.04 | - | - |
| Model gain against transistors (dB) | <= 1.0 | 0.09 | 0.17 | 0.03 | 0.16 | 0.06 |

The loop margins are read from each loop's gain, broken at the servo's output with the VDD
pin in place (datasheet, section 4.1). Servo 1 has 87 degrees at tt and 65 degrees at ff_cold,
and servo 2 sets the least margin at ff_cold, 58 degrees. Where servo 1's loop gain is highest,
with fast HBTs and slow passives at 1.26 V and -40 C, the project's own row servo1_margin holds
it to at least 45 degrees in `signoff run signoff/grulna_crossing.toml`, which CI runs: 59.0
degrees at a crossover of 2.46 MHz in the same CI run (grulna design failures, section 11).

The trim figures are taken at 27 C at the process of each corner, over 20 mismatch samples at
each of 1.14, 1.20 and 1.26 V. Before trim, Q1's current spread from -13.8 % to +24.7 % of its
5.0 mA target over the same samples. One sample at ff_cold needed the trim session's retry
of a failed op with finer gmin steps and its restart from a supply ramp (grulna design
failures, notes 10.3 and 10.4). The worst trimmed error, 3.04 %, is larger than before servo
1's input pair was narrowed for its phase margin, because the pair's offset is larger. A longer run outside CI on the first drawn core
(`make trim-mc`, doc/runs/trim_mc.txt, 200 fixed-seed samples at each of the nine conditions)
trimmed 1799 of 1800 samples to within 3.27 % from a spread of -19.2 % to +24.6 % before trim.
The one failed sample (ff_cold, 1.20 V, seed 138) had stopped ngspice at its first operating
point. The bias starts on it, and the trim tester now takes a failed op again from the state
that a supply ramp settles to, with which all samples up to seed 145 at that condition trim
on the first drawn core (`make trim-seeds`, doc/runs/trim_seeds.txt). At the typical corner the supply power is
9.77 mW (limit 19 mW, 9.55 mW before the faster servos of EN, grulna design failures, note 7.5), the average noise figure over the band is 1.63 dB (stretch limit
3.0 dB), and IIP3 at 4.5 GHz from a two-tone transient is -19.0 dBm, which misses its stretch
limit of -18 dBm.

Channel repeatability after trim is held by two of the project's own rows at tt
(signoff/grulna_repeat.limits.toml). The repeat bench trims each of 10 fixed-seed mismatch
samples and then takes the sp and noise testbenches in the same ngspice session at the chosen
code, and each sample's gain and S21 phase at 4.5 GHz must lie within 0.75 dB and 4.0 degrees
of the nominal macro at code 7. The 10 samples read -0.54 to +0.15 dB and -0.20 to +2.16
degrees in the same sign-off run. Over 200 samples on the core before the power-up hold and
the resized ITEST copy, not rerun since (`make repeat-mc`, doc/runs/repeat_mc.txt), trim takes the gain sigma from 0.26 to
0.19 dB and its span from 1.34 to 0.91 dB, while the phase sigma stays near 1.2 degrees (1.23
before, 1.19 after) and the worst noise figure in band near 1.98 dB, because the phase spread
comes mostly from mismatch that the bias trim does not see (datasheet, section 6.4).

The model row compares the Verilog-A model (model/, one module for the input network and one
for each stage) with the transistors at 4.5 GHz. Its elements are fitted at each corner from
block testbenches on the extracted core in use, and its noise figure lies 0.07 to 0.18 dB below
the transistors' over the band. The datasheet describes the model and plots it against the
transistors. The sign-off plants three circuit faults, and each fails its row: L1 and L2 swapped
at the top level take S22 to -5.4 dB at every corner and move the model's gain at tt from 19.09
to 20.25 dB, 0.14 dB from the transistors (`make model-fault`, doc/runs/model_fault.txt), and
the start-up resistor drawn to VSS in place of its EN switch leaves the bias core off after EN
rises at ss_cold and starts it 5.6 µs late at tt, which fails the wake-up row (the supply ramp
still starts the core since the power-up hold, grulna design failures, note 10.2), and the
same resistor drawn to VDD past its switch draws current with EN low, which fails the
off-current row.

The benches were also run once at the crossings of the specification's ranges and at both ends
of the host's settings, outside CI (`make crossings`, doc/runs/crossings.txt, extracted core):
fast and hot at 1.14 V, fast HBTs with slow passives at both ends, slow HBTs with fast passives
in the cold, and at the five corners the VDD pin at 0 and 2 nH, the RFIN pad and ESD at 50 and
150 fF, and the join of the two RF grounds at zero and 2 nH, in both modes. Every row of the
specification holds at all of them, and so does every design target but the ripple at
ss_fastrc with no VDD pin inductance, 2.55 dB against 2.5 dB (grulna design failures, note
6.5). Two of the project's own LP rows miss at the ends of the host's settings, S11 at ff_cold
with 150 fF at RFIN (-4.89 dB) and the gain at ss_fastrc with no VDD pin inductance
(11.92 dB), and stand in `signoff/pending`. With 0.3 ohm in series with the Rs1 bank on the
schematic, Q1's current moves by -0.99 %.

The drawn core is 602.7 um by 411.0 um (0.248 mm2, the core sign-off's grulna_core.area_um2,
held to at most 250000 um2 by the project's row core_area).
`signoff run signoff/grulna_core.toml` ends `SIGNOFF PASS`: zero DRC errors in the kit's
KLayout deck, an LVS match against netlist/grulna_core.spice, gain at 4.5 GHz from 17.56 to
19.60 dB over the five corners (extracted core, its run in the clean-clone `.ci/run` at commit ff8deaa), and a planted layout fault that swaps VB1 and VB2 at the stages, which
LVS refuses. Its picture is doc/grulna_core.png (`make picture`). Both stages sit under one
TopMetal2 RF ground plane, slotted as the kit requires, and the supplies are fed on TopMetal1.
The slots are 45 um long, so that none leaves its 3 um beside the plane's bands over more than
50 um (TM2.bR of the kit's layout rules). The kit's deck does not report that rule there, so
`make test` counts such spaces on the drawn core, and the deck's blind spot stands in
`signoff/pending` as a tool row.
The datasheet (section 8.5) counts every route by hand from the layout scripts: each supply
feed drops at most 20 mV at 85 C within the kit's electromigration limits, and each RF return
is at most 0.1 ohm. Only Q2's return meets the 30 pH budget, and the returns of Ct1, Cbyp1,
Cbyp2 and the decoupling cross 46 to 75 pH of the plane. The extraction holds capacitance only,
so the macro netlist carries the counted routes of the pins, and signoff's resistance
extraction, which can't count them, stands in `signoff/pending` as a tool row.

![grulna_core layout](doc/grulna_core.png)

The design targets of this revision (gain at least 17.0 dB, ripple at most 2.5 dB, noise figure
at most 3.6 dB, S11 at most -6.0 dB and S22 at most -12 dB on the extracted core at every
corner) are met at the five corners and at every crossing but the one above. The power target
of 9.5 mW at tt is not: the design draws 9.77 mW, and three recorded attempts are in grulna
design failures (note 6.4). After a 1 us supply ramp each stage current settles to within 1 %
of its final value in 2.4 to 4.0 us for Q1 and 2.5 to 4.2 us for Q2 over the five corners, and
Q1 peaks at most 1.5 % above its final current (`make settling`, doc/runs/tran_settling.txt,
extracted core).

The [grulna datasheet](doc/datasheet.rst) gives these results with the pins, the trim flow,
the model, the routes and the area.

## 4. Modes

EN and LP are static mode pins that act on the bias only, so the signal path is the same in
every mode. EN low turns off the PTAT core, the DAC, the reference sinks, ITEST, both servos
and the start-up, whose resistor is opened by a series switch, and pulls VB1 and VB2 low. EN
rising starts the core, and both servos bring their stages up without overshoot. LP high turns
off 3 of the 8 fingers of the stage-1 reference sink and 2 of the 4 of the stage-2 sink at
their cascode gates, so Q1 runs at 5/8 and Q2 at 1/2 of their full currents on the same trim
code, and it turns the ITEST copy off. The trim is taken in full mode with EN high, and the
host keeps the trim code across EN cycles.

The table gives each mode at the typical corner, from the same sign-off run as section 3
(extracted core).

| Mode | EN | LP | Supply current | Supply power | Gain at 4.5 GHz | Noise figure, worst in band |
|---|---|---|---|---|---|---|
| full | 1 | 0 | 8.17 mA | 9.77 mW | 18.99 dB | 2.03 dB |
| low power | 1 | 1 | 4.84 mA | 5.80 mW | 13.50 dB | 2.46 dB |
| off | 0 | x | 0.074 µA | 0.09 µW | off | off |

The mode rows are the project's own, in signoff/grulna_modes.limits.toml beside the
specification's, and hold at the five corners, S11 in LP at ff_cold also at code 3, the code
that the trim procedure picks there (datasheet 4.7):

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ss_fastrc |
|---|---|---|---|---|---|---|
| Supply current, EN low, 27 C (µA) | <= 1.0 | 0.074 | 0.038 | 0.182 | 0.038 | 0.037 |
| Supply current, EN low, 85 C (µA) | <= 5.0 | 0.532 | 0.232 | 1.209 | 0.232 | 0.231 |
| EN falling to the off limit (µs) | <= 1.0 | 0.68 | 0.50 | 0.55 | 0.79 | 0.38 |
| EN rising to Q1 within 2 % (µs) | <= 5.0 | 4.03 | 4.55 | 4.42 | 4.74 | 4.12 |
| EN rising to gain within 0.5 dB (µs) | <= 5.0 | 4.2 | 4.6 | 4.4 | 5.6 | 4.0 |
| Peak of Q1's current, share of final (%) | <= 110 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| Supply power (mW) | <= 7.0 | 5.80 | 6.55 | 4.75 | 4.18 | 6.65 |
| Gain at 4.5 GHz (dB) | >= 12 | 13.50 | 12.95 | 14.00 | 13.07 | 12.31 |
| Gain ripple, 3 to 6 GHz (dB) | <= 3.5 | 1.44 | 1.42 | 1.50 | 1.39 | 1.90 |
| Noise figure, worst in band (dB) | <= 5.0 | 2.46 | 3.13 | 1.82 | 2.19 | 3.22 |
| S11, worst in band (dB) | <= -5 | -5.75 | -6.34 | -5.19 | -5.99 | -6.20 |
| S22, worst in band (dB) | <= -10 | -14.0 | -12.7 | -15.4 | -12.7 | -15.6 |
| Least K, 0.1 to 20 GHz | > 1 | 7.06 | 6.92 | 7.17 | 6.87 | 8.04 |
| Least B1, 0.1 to 20 GHz | > 0 | 0.054 | 0.067 | 0.041 | 0.068 | 0.042 |
| Least bias loop phase margin (deg) | >= 45 | 81 | 81 | 72 | 81 | 82 |
| Q1 current after full-mode trim, worst (%) | <= 4.0 | 3.27 | 3.62 | 3.45 | - | - |
| Model gain against transistors (dB) | <= 1.0 | 0.12 | 0.20 | 0.05 | 0.20 | 0.07 |

After EN rises, Q1's current is within 2 % of final in 4.0 to 4.7 µs and the 4.5 GHz tone gain
within 0.5 dB in 4.0 to 5.6 µs, with no overshoot of Q1's current beyond 0.1 %; the curve below
is from the typical corner (`make plots`). The gain's wake-up misses its row at ss_cold, 5.6 µs
against 5 µs, where servo 2's tail trades it against the loop margin of the specification, and
stands in `signoff/pending` (grulna design failures, note 8.4); the 2 µs stretch target is
missed (notes 7.2 and 7.6). In LP, S11 at ff_cold keeps only 0.19 dB of margin at the
corner's code 4 and 0.09 dB at code 3, the code that the trim procedure picks there
(datasheet 4.7). Ten EN
cycles in one run (`make en-cycles`, doc/runs/en_cycles.txt) were recorded on the schematic of
the bias cell with servo 2's earlier 2.4 µA tail and an 8 µs on time, before the core was
drawn, and every cycle met the wake-up figure there; that record was not rerun on the extracted
core.

![Wake-up after EN rises](doc/wakeup.png)

## 5. grulna_diff

grulna_diff is the second macro. It drives the host chip's on-chip digitizer directly, so that a
channel needs no balun or driver between its LNA and its digitizer. It keeps grulna's input
stage, bias, trim DAC, decoupling and RF ground plan, and replaces stage 2 by stage 2D, an active
balun. Q3 and Q4 form a differential pair of two Nx = 6 instances a side at 1.5 mA each, two
more Rs2 units set 3.0 mA in the pair from the same servo, and Q4's base is held at RF ground by
Cb4. The 70 ohm loads with 1.8 nH of shunt peaking take stage 1's tilt over the digitizer's load
range. The tail is a 20 nH coil whose own winding capacitance tunes it near 3.3 GHz, with no
MIM across it, which keeps the phase error within about 2.5 degrees. Cac of 2 pF AC-couples each
output, so the digitizer sets its own input common mode. grulna_diff is built on transistors:
its rows are judged at the five corners on its schematic with wire loads estimated from
grulna_core's extraction, and its core is not drawn yet.

```
                   L1 from C1 to VCC1        L3, L4 from P3, P4 to VCC2
 RFIN ─pad─LLLL─┐ ┌┈┈┈┈┈┈┈┴┈┈┴┈┈┈┈┈ grulna_diff_core ┈┈┈┈┈┈┴┈┈┴┈┈┈┈┈┈┈┈┈┈┐
                └─┤ grulna_stage1 ─C1─ Cc ─ Q3 ┐  RL3 70 ── Cac ──────────├── OUTP ─┐ digitizer
 VSSRF ─LLLL─ E1 ─┤                 Cb4 ─── Q4 ┘  RL4 70 ── Cac ──────────├── OUTN ─┘ input
                  ┊ RF ground plane        └─ TAIL ── Lt 20 nH ── plane   ├── VSSOUT
                  ┊ grulna_bias, grulna_trimdac, decoupling (as grulna)   ├── VDD, VSS, TRIM, ITEST, EN, LP
                  └┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┘
```

The pins are grulna's, with OUTP and OUTN in place of RFOUT. The benches load each output with
the digitizer's input: 50 fF of wiring and a sampling capacitor behind a 50 ohm track switch,
and 5 kohm to its 0.6 V common mode, noiseless. Every load-dependent row holds with 150 fF and
with 350 fF a side. Gain is the differential voltage across the load over the available source
voltage, balance is taken between the two outputs against the digitizer's return, and K and
B1 are those of the mixed-mode two-port from RFIN to the differential output (50 and 100 ohm,
scikit-rf's se2gmm on a three-port run). The table gives the worst figure over both loads at
each corner, from the clean-clone `.ci/run` of 2026-12-24 at commit 7d02f15 (`signoff run signoff/grulna_diff.toml`, schematic), and
Q1's peak after a supply ramp from `signoff sim signoff/grulna_diff.toml tran` after the tran
testbench's breakpoint fix, since that run's tran testbench stopped at ss_cold with the 1 ms
ramp (grulna design failures, note 11.3).

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ss_fastrc |
|---|---|---|---|---|---|---|
| Differential gain at 4.5 GHz (dB) | >= 20 | 24.2 | 23.0 | 25.3 | 23.3 | 23.1 |
| Gain ripple, 3 to 6 GHz (dB) | <= 3 | 1.91 | 1.92 | 2.17 | 1.93 | 1.94 |
| Noise figure, worst in band (dB) | <= 4.0 | 2.24 | 3.02 | 1.59 | 2.04 | 3.03 |
| S11, worst in band (dB) | <= -5 | -7.38 | -6.80 | -6.58 | -7.11 | -7.69 |
| Amplitude imbalance (dB) | <= 1.0 | 0.05 | 0.06 | 0.04 | 0.06 | 0.05 |
| Phase imbalance from 180 degrees (deg) | <= 6 | 1.98 | 2.03 | 2.01 | 1.99 | 2.40 |
| Output 1 dB compression, differential (V pp) | >= 0.2 | 0.34 | 0.40 | 0.27 | 0.26 | 0.41 |
| Least K, mixed-mode, 0.1 to 20 GHz | > 1 | 3.95 | 4.10 | 3.84 | 4.09 | 4.21 |
| Least B1, mixed-mode, 0.1 to 20 GHz | > 0 | 0.011 | 0.014 | 0.008 | 0.014 | 0.008 |
| Least bias loop phase margin (deg) | >= 45 | 81 | 81 | 75 | 81 | 83 |
| Q1 peak after a supply ramp (% of final) | <= 110 | 100 | 100 | 100 | 100 | 100 |
| Q1 peak after EN rises (% of final) | <= 110 | 100 | 100 | 100 | 100 | 100 |

At tt the supply power is 10.2 mW (limit 12 mW, target 10.5 mW) and IM3 with two tones of
0.1 V peak-to-peak each is -41.1 dBc with 350 fF and -46.0 dBc with 150 fF (limit -40 dBc). Over
ten fixed-seed mismatch samples at tt the phase error stays within 2.88 degrees and the
amplitude error within 0.08 dB. All 180 trim samples trim to within 2.78 %. Q1 peaks at
100.3 % of final after a supply ramp, where it reached 109.4 % at ff_cold before servo 1's
change (grulna design failures, section 11). The stretch targets missed are the
ripple of 2 dB at ff_cold with 150 fF (2.17 dB), IM3 of -45 dBc, the full-scale compression
of 0.4 V with 350 fF at the cold corners and tt (grulna design failures, section 9), and the gain
target of 23 dB, by 0.04 dB at ss_hot with 350 fF (22.96 dB), where Rb1 now shunts the base more.

![grulna_diff gain and balance](doc/grulna_diff_balance.png)

## 6. Views

`make views` writes the views that a host integrates into `build/views/`: a LEF abstract of
grulna_core written by Magic from the drawn core's GDS (`make lef`, judged by the core
sign-off's lef check) and a Touchstone file of the macro for each corner and mode, taken from
the sp bench of the last `signoff run signoff/grulna.toml` (grulna_CORNER_full.s2p and
grulna_CORNER_lp.s2p). The xschem symbol of the macro, xschem/grulna.sym, carries every pin in
the order of the macro netlist, and a host schematic that places it netlists to one instance
of grulna (tests/test_symbol.py). The Verilog-A model in model/ covers both modes, since its
elements are fitted at each corner and mode from the block testbenches. The GDS comes from
`make layout`. None of these build outputs is committed.

## 7. Set-up

Required tools, as installed on the build machine: `signoff` (the project's sign-off), ngspice
45 with libngspice, OpenVAF, xschem, Magic, Netgen, KLayout with its Python module in
`$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11. The sign-off
verdict is the last line that `signoff run` prints, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

Two commands do the set-up on a fresh machine:

```
make          # netlists from xschem, the drawn core, Python environment, typical benches
make test     # pytest on the trim procedure, RF figures, model fit, loop probe, ngspice back end and TopMetal2 spaces
```

`make signoff` runs the sign-off of the whole macro, and `make layout` draws the core into
`build/layout/grulna_core.gds`. The design runs kept out of CI are `make q1-device`,
`make crossings`, `make crossing-attempts`, `make model-fault`, `make trim-mc`, `make trim-seeds`,
`make repeat-mc`, `make settling` and `make en-cycles`, each recorded in `doc/runs/`, and `make iip3` records the sign-off's
two-tone run alone. `make record` copies the tables of the last sign-off runs into
`doc/runs/`, and `make plots` draws the datasheet's curves from the last sign-off run.
`make picture` and `make schematics` draw the layout and the two stage schematics, and the
latter needs `xvfb-run` (Debian packages xvfb and xauth). CI runs `.ci/run`, which installs what
it uses, builds the netlists, the core and its LEF abstract, runs `make test`, then
`signoff run` on every configuration in `signoff/`, and last `make views`. numpy, scipy, scikit-rf, pytest, matplotlib and pillow come from
PyPI into `build/venv`.

## 8. Files

The project is laid out as below.

| Path      | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| xschem/   | leaf cell schematics (stage 1, stage 2, bias, trim DAC), macro symbol |
| netlist/  | top level, drawn core, lumped inductor model, testbench pad     |
| layout/   | Magic script of the core (one file a block), npn, GDS and LEF steps |
| model/    | Verilog-A model, one module for the input network and each stage |
| benches/  | ngspice testbenches, their post scripts, design and crossing runs |
| grulna/   | Python package: trim procedure, tester back end, RF figures, model fit, Touchstone views |
| signoff/  | sign-off configurations, locked limits, pending list; parts/ holds the cell list that two configurations include |
| tests/    | pytest tests, their inputs and the planted faults               |
| doc/      | datasheet, design review table, design failure notes, recorded runs, plots |
