.. ---------------------------------------------------------------------------
.. design_review.rst  design review findings and their fixes
.. ---------------------------------------------------------------------------

grulna design review
====================

1. Findings
-----------

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases through it by hand calculation from the kit's model cards. A second review of the plan
and the specification added cases R1 and R2. Case R3 was found in simulation of the first cut
and changes the sizing rule of Q1. A review of the first cut, with short scratch simulations on
copies of its schematics, accepted R3 and added cases R4 to R8, and the crossing runs of the
drawn core added R9. The figures of DR1 to DR10 are the reviewers' hand calculations, and those
of R3 to R9 are marked as simulated or hand calculated. Figures of the design as it stands come
from the sign-off run recorded in doc/runs/signoff_table.md. The table below gives each failing
case, its severity, the fix now in the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Q1's Cbc with an inductive stage-1 load gives a negative input conductance. With the load
       corner near 6 GHz, Zin came to -7 - j52 ohm at 2 GHz and S11 above 0 dB from 1 to 2.5 GHz.
     - blocking
     - The stage-1 load is Rd1 in parallel with L1, resonating above the band, so it stays near
       resistive in and below the band. The input capacitance budget includes the Miller share
       of Cbc.
     - sp bench (rezin_min_ohm printed from 0.1 to 20 GHz), rows s11_max, stability_k and
       stability_b1
   * - DR2
     - A load corner near 6 GHz leaves 3.5 to 3.8 dB of ripple, and cutting the low band with
       the choke moves the failure to S22.
     - blocking
     - Stage-1 resonance near 7 to 8 GHz, a damped choke of about 10 nH and shunt feedback near
       200 ohm in stage 2.
     - rows gain_4p5, gain_ripple and s22_max
   * - DR3
     - A trim code computed from a fixed LSB lands one code low for a die at +21 % (60.5 uA at
       code 7), at -4.4 % where the next code gives -0.8 %. Under the final DAC law these are
       codes 0 and 1.
     - blocking
     - The code comes from the ratio of target to reading, the codes either side are read and
       the closest is kept. A final reading more than 2 % off is refused.
     - tests/test_trim.py (the +21 % die must end at code 1, code-7 readings of 0.81 and 1.26
       of nominal), row ic_trimmed
   * - DR4
     - With IM = (0.76 + 0.03 code) IPTAT a slow-rppd die at -3 sigma saturates at code 15, and
       the after-trim budget came to 4.1 %.
     - serious
     - IM = (0.79 + 0.03 code) IPTAT, correcting code-7 readings from 0.806 to 1.266 of nominal.
       Servo pair, sink and resistor areas sized for 1.5 % at 3 sigma.
     - rows ic_trimmed and ic_untrimmed, tests/test_trim.py at each end of the window
   * - DR5
     - PMOS copies can't pull current through Rref from VDD, and an uncascoded ITEST copy at
       0.6 V differs in VDS from the reference legs.
     - serious
     - NMOS master diode fed by the DAC, and cascoded NMOS sinks on one bias for both reference
       legs and ITEST.
     - tests/test_ngspice.py (ITEST read at 0.6 V and at VDD - 0.1 V against Q1's current)
   * - DR6
     - Equal 50 uA reference legs give Q2 5 mA, or a negative VCB at 1.14 V.
     - serious
     - Sink 2 is a half copy (25 uA) into Rref2 = 6 kohm with Rs2 = 60 ohm.
     - tran bench (collector current, VCE and base voltage of each stage at every corner), rows
       power, function and s22_max
   * - DR7
     - A shared ground pin puts its inductance in series with Le. With 0.2 nH of ground S11
       reaches -4.8 dB at 6 GHz.
     - serious
     - Le returns through its own pin VSSRF. The benches put 50 pH in series with each ground
       pin and Le is sized net of it.
     - rows s11_max, stability_k and stability_b1 (benches with the ground inductance)
   * - DR8
     - One fixed seed in every trim session repeats one mismatch sample.
     - serious
     - Each sample is one ngspice session that reads the sign-off header with its seed, and the
       code changes only by altering the TRIM sources.
     - tests/test_ngspice.py (two seeds differ, one seed repeats exactly), row ic_untrimmed
   * - DR9
     - S11 at ff_cold and 3 GHz came to -5.0 dB, with no margin.
     - serious
     - S11 is budgeted at ff_cold 3 GHz and ss_hot 6 GHz with the pad, the ground inductance and
       Cin at its corner.
     - row s11_max at every corner
   * - DR10
     - At ss_hot a 24 kohm base feed needs VB1 = 1.04 V, the servo's limit at 1.14 V.
     - serious
     - Each servo output at or below VDD - 0.15 V, checked at ss_cold and ss_hot. The first
       stage-1 cut still reached VDD - 0.10 V at ss_hot with 15 kohm, so Rb1 is now 6 kohm
       (VB1 = 0.98 V at 1.14 V).
     - tran bench (VB1, VB2 and VCE printed at every corner), rows function and loop_margin
   * - R1
     - The leaf cells are drawn and checked one by one, and the main configuration joins their
       extracted netlists through the SPICE top level. A core that swaps VB1 and VB2 between
       the stages would pass every check, and the interstage, supply and ground wiring would be
       missing from the extracted figures.
     - serious
     - The core is one drawn cell, grulna_core, holding both stages, the bias, the DAC and the
       VDD decoupling, with the inductor nodes as ports. It has its own analog configuration,
       and its extracted netlist replaces the schematics in the main one.
     - signoff/grulna_core.toml (DRC, LVS, gain_4p5 on the extracted core at five corners, and
       the planted fault that swaps VB1 and VB2, which LVS must refuse)
   * - R2
     - Rs1 and Rs2 sat in the stages and Rref1 and Rref2 in the bias cell, so no Rs/Rref pair
       could be drawn as one interleaved row. A 1 % ratio error moves Q1's current by 1 %,
       which ITEST can't see.
     - serious
     - Rs1 and Rs2 are in grulna_bias, between its VDD port and its VCC1 and VCC2 ports, built
       from the same unit as their reference. The bypass capacitors stay in the stages.
     - schematic structure, the drawn interleaved rows (22 units for Rs2 and Rref2, 20 for
       Rs1 and Rref1), LVS of the core
   * - R3
     - Q1 sized for Ropt = 50 ohm at the minimum-noise density (nine Nx = 10 instances, Cbc about
       167 fF) gave 15.3 dB at 4.5 GHz at tt and 13.5 dB at ss_hot. The Miller share of Cbc uses
       up the input capacitance that the fixed 2.8 nH Lb allows.
     - blocking (accepted)
     - Q1 is five instances at 1.59 mA/um2, on the flat part of the Fmin curve (0.29 dB against
       0.29 dB at the optimum density), bare-device Ropt near 105 ohm. The input capacitance
       budget at 4.24 GHz is 484 fF for Lb, Le and Cin. By the kit's card (hand calculation)
       five instances take Cbe of about 167 fF and Cbc of about 93 fF, Cex takes 96 fF, the
       drawn emitter plate over the base comb 28 fF and the B1 wiring 41 fF (extracted), about
       425 fF in all, which leaves about 60 fF for the Miller share of Cbc. With Cex and Le the
       optimum source impedance of Q1 is 75 + j85 ohm and Fmin 0.34 dB (simulated).
     - make q1-device (doc/runs/q1_device_tt.txt), rows gain_4p5, nf_max and s11_max at every
       corner
   * - R4
     - Slow transistors with fast passives (ss_fastrc, trim code 4) gave 15.36 dB at 4.5 GHz
       (simulated), because the gain rests on absolute rppd values.
     - blocking
     - The corner is locked as ss_fastrc. Q2 was raised to three Nx = 6 instances at 3.0 mA
       (Rs2 of twelve units against ten in Rref2), which gives the gain a share that rests on
       the trimmed current ratio rather than on rppd. The gain at ss_fastrc is 16.6 dB on the
       extracted core, short of the 17.0 dB schematic target.
     - every row at ss_fastrc in signoff run
   * - R5
     - Each 50 pH between Q1's emitters and E1 costs about 0.4 dB, the MIMs in the signal path
       had no plate parasitics, and a bundle of plausible parasitics took ss_hot to 16.31 dB
       and an NF of 3.84 dB (simulated).
     - serious
     - Cin, Cex, Cc, Cf, Cout and the bypass capacitors are cap_rfcmim. The drawn emitter plate
       is 16 um long and 120 um wide (about 2 pH, hand estimate), and Le is sized net of it and
       of the 50 pH ground pin. The design was retuned with the wiring loads of the drawn stages
       and then on the extracted core.
     - every RF row on the extracted core at every corner
   * - R6
     - Every 0.3 ohm in series with Rs1 moves Q1's current by 1 % and the trim can't see it.
     - serious
     - Each Rs/Rref pair is one interleaved row from one VDD star point, and VCC1 and VCC2 are
       sensed at the bank terminals by their own lines through RG1 and RG2 to the follower
       gates. The combs are Metal2 and Metal3 doubled on TopMetal1, and the Kelvin line keeps
       their drop out of the sense.
     - make crossings (rs1_wiring: 0.3 ohm gives -0.99 % on the schematic), row ic_trimmed on
       the extracted core
   * - R7
     - The sense followers' 240 um2 gates sat directly on VCC1 and VCC2, and about 0.4 dB of
       gain rested on their quasi-static gate capacitance (simulated).
     - serious
     - RG1 and RG2 (rppd, about 20 kohm) feed the follower gates, so each VCC node's RF load is
       its MIM bypass. The loop bench breaks each servo at that gate.
     - rows gain_4p5, gain_ripple and loop_margin at every corner
   * - R8
     - With 1 nH and 0.5 ohm in series with VDD the ripple at ss_hot was 3.16 dB, and 2 nH gave
       4.1 dB at ff_cold (simulated). The benches' ideal VDD hid the return path of both loads.
     - serious
     - The core carries two 7.4 pF cap_rfcmim decoupling capacitors damped by about 8 ohm, and
       every RF bench feeds VDD through 1 nH and 0.5 ohm.
     - rows gain_ripple, s11_max, s22_max, stability_k and stability_b1, make crossings (VDD pin
       at 0 and 2 nH at ss_hot and ff_cold; with 0 nH at ss_hot the ripple is 3.19 dB, which
       stands in signoff/pending)
   * - R9
     - With fast HBTs and slow passives the ripple is 3.23 dB at 1.26 V and -40 C and 3.19 dB at
       1.14 V and 85 C, and 3.19 dB at ss_hot with no VDD pin inductance (simulated, extracted
       core). The first two lose gain at 3 GHz, the third at 6 GHz.
     - serious
     - Mended with R12. The stage-1 load is shaped on chip by Ct1 and Rt1 (section 2), and the
       inductors and damping were retuned with the new grounds.
     - make crossings (doc/runs/crossings.txt)

2. Review of the drawn core
---------------------------

A review of the first drawn core read the core script, the extracted results, the benches, the
model and the trim run, and added cases R10 to R13. A review of the plan for grounds and modes,
made by reading and by short runs on copies of the extracted core whose nets were edited to
stand for the planned circuits, added R14 to R18. The cases on modes (R15, R16) concern the EN
and LP modes, which are now built. The figures of the failing cases are the reviews' own,
marked as simulated or counted by hand. The table gives each case with the fix now in the
design and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Q2's emitters and the bypass grounds returned to the one VSS pin at the core's far corner
       through about 125 squares of Metal3 and Metal4 (11 to 12 ohm by hand count), which
       extraction does not see. 4 ohm in series with VSS alone took the ripple at ss_hot to
       3.79 dB and S11 to -5.07 dB (simulated).
     - blocking
     - One TopMetal2 plane over both stages carries Q2's emitters, the top plates of Ct1, Cbyp1
       and Cbyp2, the base-feed filters and the decoupling return, and reaches the bottom edge
       under Q2 and beside RFIN. Q2's return to its landing is about 0.03 ohm and 5 pH by hand
       count, and every counted route is in the macro netlist.
     - every sp and noise row with the macro's route models, the route table of the datasheet
   * - R11
     - The supply feeds dropped 60 to 80 mV on 2 to 6 um Metal1 to Metal3 routes, and L1's
       landing reached Cbyp1 through a 4.5 um Metal2 rail (about 2 ohm and 0.09 nH).
     - serious
     - VDD, VCC1 and VCC2 are fed on TopMetal1 and the stage rails on Metal2 to Metal4 in
       parallel, each feed within 20 mV at 85 C and within the kit's electromigration limits.
       L1 lands on Ct1 itself, and VCC1's port is a tab of Ct1's plate.
     - the route table of the datasheet (hand count), the tran bench's headroom figures
   * - R12
     - The gain flatness rested on the host's VDD pin: ripple at ss_hot was 3.19 dB with 0 nH,
       2.88 dB with 1 nH and 2.90 dB with 2 nH (simulated), because L1's series resonance with
       the 2.4 pF Cbyp1 and the path through Rs1 and VDD shaped the stage-1 load.
     - serious
     - The cold end of L1 lands on Ct1 (about 1 pF) and Rt1 (about 40 ohm), which shape the
       load on chip, and Rt1 feeds from VF1, which Cbyp1 (about 7.4 pF) holds at RF ground, so
       the bias and VDD are out of the load. A strong bypass at the port alone (6.5 pF) left
       4.36 dB of ripple and -4.54 dB of S11 at ss_hot (grulna design failures, note 6.2).
     - make crossings (VDD pin at 0 and 2 nH at the five corners)
   * - R13
     - The match and the ripple were tuned to one pad capacitance: without the 80 fF pad model
       the ripple at ss_hot was 2.95 dB and S11 -5.49 dB (simulated).
     - serious
     - The datasheet states 50 to 150 fF of RFIN pad and ESD capacitance, over which every row
       holds, and the benches keep 80 fF.
     - make crossings (both ends of the range at the five corners)
   * - R14
     - Two ground pins that only the host joins put the host's ground inside the signal loop:
       0.2 nH between the two sides took S22 at ss_hot to -7.4 dB (simulated).
     - blocking
     - The plane joins both sides inside the core, and the bias, DAC and substrate ground VSS
       joins the plane at the first stage's VSS strip, so the output node's substrate
       capacitance returns on the plane (grulna design failures, note 6.3). The benches put 50 pH in
       each ground pin, the plane's 180 pH between the two sides, and the host's join between
       the input and output sides, with port 2 referenced to the output side.
     - every RF row with the join at 2 nH, make crossings with the join at zero
   * - R15
     - Halving both stage currents did not reach the low-power targets: the gain at 4.5 GHz was
       11.00 dB at ss_fastrc, S11 -4.89 dB at ff_cold and the ripple 3.32 dB at ss_hot, at
       5.28 mW at tt (simulated, half of each reference leg's sink fingers disconnected).
     - blocking
     - LP picks its own currents from a corner run on the extracted core. Each reference sink is
       split into fingers of the master's shape, and LP turns fingers off at their cascode
       gates, so no switch sits in the sensed current. LP keeps 5 of the 8 fingers of sink 1
       (Q1 at 5/8), the least that holds S11 at ff_cold, and 2 of the 4 of sink 2 (Q2 at 1/2),
       which holds the gain at ss_fastrc. The ITEST copy is off in LP, which leaves 0.06 mW for
       the supply row at tt. The trim code is unchanged.
     - the low-power rows (lp_*) at the five corners, lp_ic_trimmed over the trim bench's
       mismatch samples
   * - R16
     - The servo could not wake the stages in 2 µs: after a supply step Q1's current was 2.5
       times final at 1 µs and within 2 % only after about 9 µs at tt, because the 0.3 µA tail
       slewed 7.35 pF at about 40 mV/µs and the loop crossed over near 230 kHz (simulated).
     - blocking
     - EN gates the core: VBP is pulled to VDD, IM and VB1, VB2 to VSS, the servo outputs to VDD,
       and a PMOS in series opens the start-up resistor. Each servo has eight times the tail
       current (2.4 µA), a 5.4 pF Miller capacitor with a lead zero, 5 kohm gate resistors,
       5 µA followers and a 20 µA output sink, so that it crosses over near 1.3 MHz at tt, and
       the PTAT amplifier and the cascode bias run four times their current.
     - the off-current, off-time and wake-up rows at the five corners (enable bench), make
       en-cycles (doc/runs/en_cycles.txt), the fault startup_not_gated
   * - R17
     - A route budget in ohms alone lets through an inductive RF return: a TopMetal1 route that
       meets 0.3 ohm can carry 150 pH, which took the ripple at ss_hot to 3.46 dB (simulated).
     - serious
     - Each RF return is counted in ohms and in pH (datasheet, route table). Q2's return meets
       30 pH. The returns of Ct1, Cbyp1, Cbyp2 and the decoupling run 46 to 75 pH across the
       plane, and the macro netlist carries the plane between the two sides at 180 pH.
     - the route table, every RF row with the route models
   * - R18
     - 9.5 mW and the gain row at ss_fastrc pulled against each other: the design drew
       10.15 mW at tt, and Q2's last 0.6 mW bought about 1.1 dB at every corner.
     - serious
     - Q2 runs at 2.5 mA (Rs2 of ten units, Rref2 100 times Rs2) and the retune keeps the gain
       at ss_fastrc above 17 dB. The supply power at tt is given in the datasheet, and the
       attempts at 9.5 mW are recorded in grulna design failures, section 6.
     - row power, the recorded attempts

3. Review of the redrawn grounds and of the differential variant
----------------------------------------------------------------

A review of the core with its RF ground plane and counted routes, made by reading and by runs
apart from the project's benches on its extracted core, added R19 to R22. A review of the plan
for grulna_diff, made by hand calculation and short runs of a schematic stage 2D on the
extracted core, added R23 to R25. A run of the loop bench at the crossings added R26. The
failing cases carry the reviews' own figures. The fixes give figures from the runs named in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Q1 took up to 4.4 times its current after power-up: 13.1 mA at tt and 17.5 mA at
       ff_cold after a 1 µs supply ramp, still 42 % high at 10 µs (simulated). 64 channels
       would draw about 1.1 A for microseconds.
     - serious
     - A ready detector holds VB1 and VB2 low and the servo outputs high until IM is up, as EN
       does, and a start tail pulls the PTAT amplifier's tail node down while EN is high and IM
       is not yet up. A cascode between the DAC output and IM, its gate on that node, keeps the
       DAC's drain near PA, so that the DAC starves with the PTAT core below about 1.05 V and IM
       does not overshoot during a slow ramp (grulna design failures, notes 8.1 to 8.3). Q1
       peaks at 107.9 % of final after a 1 µs ramp at ff_cold and at most 100.2 % after 1 ms
       (start-up bench, extracted core), and at most 104.2 % in grulna_diff (schematic).
     - rows powerup_peak (1 µs and 1 ms) and wake_peak at the five corners, in both macros
   * - R20
     - The stretch IIP3 (-19.1 dBm at tt against -18 dBm) was not in the pending list, so CI
       printed no unmet figure.
     - serious
     - signoff/pending lists iip3_stretch with its best figure.
     - signoff/pending
   * - R21
     - Channel-to-channel gain and phase spread was not measured: 0.28 dB and 1.04 degrees of
       sigma at 4.5 GHz untrimmed over 40 samples at tt (simulated).
     - serious
     - The repeat bench trims a mismatch sample with the trim procedure and then takes the S
       parameters and the noise figure in the same session at the chosen code. make repeat-mc
       runs 200 samples at tt (doc/runs/repeat_mc.txt): trim takes the gain's sigma from 0.26
       to 0.19 dB and leaves the phase's at 1.2 degrees, since the phase follows Q2 and the
       passives rather than Q1's current.
     - rows repeat_gain and repeat_phase (10 samples at tt), make repeat-mc
   * - R22
     - The loop margin was measured with the 0.22 ohm VDD route shorted, because the
       two-injection formula read both servos as positive feedback at 10 Hz with it in place.
     - serious
     - The loop bench keeps the route and the VDD pin, and breaks each servo at its output,
       between VB and the base feed, where the two injections read the loop as it is (R26).
       Servo 2's tail is 1.83 µA, which leaves the wake-up of the gain at ss_cold at 5.6 µs
       against 5 µs (grulna design failures, note 8.4).
     - rows loop_margin and lp_loop_margin, and loop_margin of grulna_diff
   * - R23
     - The tail inductor alone left 8.0 degrees of phase error at 3 GHz at tt and 8.5 degrees
       at ss_fastrc, against 6 degrees (simulated, 250 fF a side).
     - blocking
     - The tail is a high-impedance tank: a 20 nH coil whose own winding capacitance (about
       80 fF, estimated from its size) with the tail wiring resonates near 3.3 GHz. A MIM across
       it, as planned, steepened the tail term over the band (the first cut with 150 fF gave
       7.0 degrees at tt), so none is used. The budget at tt is -1.6 to +2.0 degrees (device
       term -1.1 to -2.1, tail term -0.5 to +4.2), and a 3-sigma Q3 to Q4 split moves it to
       -1.7 to +2.6. The sign-off gives at most 2.40 degrees at the corners and 2.88 over the
       mismatch run (schematic).
     - rows phase_imbalance and phase_imbalance_mc, the fault tail_coil_short
   * - R24
     - Nothing took stage 1's tilt: the ripple reached 3.05 dB at ss_fastrc with 250 fF and
       3.83 dB with 350 fF (simulated).
     - blocking
     - The tilt goes to the loads: RL3 and RL4 are 70 ohm with 1.8 nH of shunt peaking, which
       puts the output pole above 6 GHz at 350 fF, so stage 2D rises over the band with 150 fF
       and stays flat with 350 fF. A longer L1 tilts the wrong way (grulna design failures,
       note 9.4). The ripple is at most 2.17 dB, at ff_cold with 150 fF, and the gain at
       least 23.0 dB, at ss_fastrc with 350 fF (schematic).
     - rows gain_4p5 and gain_ripple at both ends of the load range
   * - R25
     - Itail·RL does not bound the swing of a tank-tail pair: 0.31 V by the rule at tt against
       0.48 V peak-to-peak measured at 1 dB compression (simulated).
     - serious
     - The swing is read from a compression run at each corner and load (compress bench). It
       meets the 0.2 V limit everywhere and misses the 0.4 V target at the cold corners and tt
       with 350 fF (grulna design failures, note 9.5).
     - rows op1db and op1db_target
   * - R26
     - Servo 1 kept 38 degrees with fast HBTs and slow passives in the cold (loop gain,
       simulated), where its step response read 67.
     - serious
     - Shorter base feed, input pair in strong inversion, RZ1 halved (grulna design failures,
       note 11.2).
     - row servo1_margin
