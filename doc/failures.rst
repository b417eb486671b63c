.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

grulna design failures
======================

1. Gain path
------------

Each note gives the failure as it was seen in simulation, its cause and the fix that was made.
The figures in these notes come from scratch simulations made while the cells were designed,
some with ideal bias sources standing in for grulna_bias, and, from note 1.9 on, from scratch
runs of the schematics with the wiring loads of the drawn stages or of the extracted core with
changed inductors. Those decks are not kept. The figures of the design as it stands come from
the sign-off run recorded in doc/runs/signoff_table.md.

1.1 Le sized from fT gave too little input resistance
   Le chosen from wT Le = 50 ohm gave a real input part near 19 ohm instead of about 65. The
   Miller share of Cbc multiplies the input capacitance, so the degeneration slope at the input
   was only about 130 ohm per nH. Le was resized by simulating Re(Zin) directly (0.4 nH).

1.2 The planned stage-1 load gave negative input resistance
   L1 = 0.45 nH with Rd1 = 28 ohm gave S11 of -1.2 dB and Re(Zin) of 4 to 19 ohm. Cbc times the
   inductive part of the load gives an input conductance of about -w Cbc gm Im(ZL1). The load
   was made more resistive, and the least Re(Zin) from 0.1 to 20 GHz is now printed by the sp
   testbench (about 47 ohm at ss_hot).

1.3 A 1 pF interstage capacitor lost 3 dB
   Cc = 1 pF has 35 ohm of reactance at 4.5 GHz against a stage-2 input of about 40 ohm. Cc
   was raised to 3 pF.

1.4 The first-cut gain stopped near 15 dB
   With Q1 sized for Ropt = 50 ohm (nine Nx = 10 instances, Cbc about 167 fF), the gain at
   4.5 GHz was 15.3 dB at tt and 13.5 dB at ss_hot. The series-resonant input fixes how much
   capacitance the base may carry, and the Miller share of Cbc used it up, which held the
   stage-1 gain from source to collector near 1 / (w 2Rs Cbc). The plan's budget had left this
   out. Q1 was cut to five instances (Ropt about 105 ohm, Fmin 0.29 dB against 0.29 dB), and the
   whole chain's noise figure went down because less gain is lost before stage 2.

1.5 A smaller Q1 moved the input resonance above the band
   With six instances S11 was -3.1 dB at 3 GHz (Zin 36 - j82 ohm), because Cpi and Cbc shrank
   while Lb stays at 2.8 nH. A larger Le raised the real part and did not lower the resonance. A
   base-emitter MIM capacitor (Cex) restores the input capacitance.

1.6 Ripple of 6 dB with an ideal supply at VCC1
   Tuned against ideal VCC1 and VCC2 sources, the gain fell by 6 dB over the band, because the
   stage-1 transconductance of a series-resonant input falls as 1/f and the stage-1 load must
   stay near resistive. Capacitive emitter degeneration of Q2 traded gain for slope (4.5 dB of
   ripple at 17.4 dB). With the real bias, Rs1 and Cbyp1 form part of the stage-1 load. Tuning
   the whole macro at all four corners at once, with Cbyp1 cut to 2.4 pF (its series resonance
   with L1 trims the gain peak near 3.5 GHz), a smaller Cc and a 5.8 nH choke, brought the
   ripple to 2.8 dB at ss_hot with 16.9 dB of gain.

1.7 VB1 above its headroom limit at ss_hot
   At ss_hot the trimmed Q1 current and the low beta put about 18 uA of base current through
   15 kohm, so VB1 sat at VDD - 0.10 V. Rb1 was cut to 6 kohm, which gives VB1 = 0.98 V at
   1.14 V.

1.8 A large feedback capacitor cost servo phase margin
   Cf grown to 6.7 pF during RF tuning loads Q2's base inside the servo loop, and servo 2's
   phase margin at ff_cold fell to 44.6 degrees. Cf was set back to 1.35 pF, which costs 0.02 dB
   of ripple, and the margin is 62 degrees.

1.9 The rfcmim capacitors cost noise figure
   With Cin and Cex as cap_rfcmim the noise figure at ss_hot rose from 3.63 to 3.89 dB. The
   substrate network under each bottom plate is a lossy shunt at IN1 and E1. Cex was cut from
   12.1 to 8 um a side (0.1 pF), which alone took 0.6 dB off at ss_hot, and its share of the
   input resonance went to a larger Cin.

1.10 The drawn stages' wiring took the gain below the row
   The extracted stages carry 74 fF on B1, 79 fF on C1 and 71 fF on B2, against the 10 to
   15 fF estimated before drawing. With those loads the gain at ss_fastrc fell to 14.6 dB and
   the noise figure rose to 4.2 dB. Q2 went to three Nx = 6 instances at 3.0 mA, which raised
   the gain by about 1.1 dB at every corner for 0.6 mW, and the passives were retuned with the
   drawn loads.

1.11 Ripple of 3.4 dB on the extracted core
   The first extracted core gave 3.39 dB of ripple at ss_hot with L1 = 1.55 nH, because the
   6 GHz gain fell 3.4 dB below the peak near 4 GHz. L1 was cut to 1.4 nH, which moves the
   stage-1 resonance up and brings the ripple to 2.87 dB.

1.12 The third Q2 instance shorted C2 and VCC2 to VSS
   The core script placed the C2 and VCC2 pins at fixed points, and the longer transistor row
   put its VSS emitter plate under them. The core now derives both pins from the row.

2. Bias and trim DAC
--------------------

2.1 Start-up kick leaked into the PTAT amplifier
   A strong start-up pull-down held its sense node at 0.49 V, and the kick leaked 50 nA into
   VBP, a 3 mV offset that put IPTAT 6 % high. The start-up was later replaced (2.5).

2.2 DAC ratio 8 % high
   The core PMOS used 13.3 um fingers against 4 um DAC units, and the narrow-width effect
   skewed the ratio. The core source is now 34 fingers of the DAC unit width.

2.3 Servo 2 had 21 degrees of phase margin at ff_cold
   A 1.3 MHz crossover sat near the stage's base-filter poles. Lower first-stage gm and a
   7.3 pF Miller capacitor moved the crossover to 230 kHz or less.

2.4 Systematic servo offset of +0.7 %
   The load and output PMOS differed in length and current density with a first-stage gain of
   about 40. Length and density were matched.

2.5 Start-up oscillation at low supply
   The inverter-based detector formed a high-gain loop that oscillated during the ramp and drove
   the HBT self-heating model to NaN at ss_cold. It was replaced by a resistor-fed gate node
   pulled low by a mirror of IM, which has no high-gain stage.

2.6 Start-up stuck in the cold
   With the kick's source on the 4-unit bank node, the kick charged that node only to 0.56 V,
   where the bank draws nothing at -40 C. The kick now returns to VSS.

2.7 Servo offset sigma of 2.7 mV
   A strong-inversion pair with small PMOS loads amplified load mismatch. A weak-inversion pair
   with 240 um2 loads and followers brought it to about 0.65 mV.

2.8 ITEST moved 0.45 % with its pin voltage
   The first cascodes (30/1 um) had too little gain. Cascodes of 120/4 um bring it to 0.27 %.

3. Testbenches and tools
------------------------

3.1 wrs2p stopped with "No Rbase vector given"
   ngspice 45 needs a vector Rbase in the S-parameter plot before wrs2p. The sp testbench sets
   it to 50 ohm.

3.2 A bias search diverged in the cold
   A Newton step on ln(Ic) for the stand-in base voltage overshot at ff_cold (36 mA). The search
   was changed to bisection with a fixed count of 22 steps.

3.3 A control-loop variable wrote into the analysis plot
   After an analysis, let inside a .control loop writes into that analysis's plot, and destroy
   all then removes it, so the search drove the stand-in base voltage to the rail. The loop now
   starts with setplot const.

3.4 The power testbench read a vector it had not saved
   The supply voltage was not in the save list, so the power figure failed to compute. The
   supply node is saved with the currents.

3.5 The DR5 test failed on a mismatch sample
   The ITEST tracking test first ran on a mismatch header, where Q1 differed from 100 times
   ITEST by 0.76 % (sample 1), which is random error and not the pin-voltage error that the
   test is for. It now runs without mismatch; the random part is held by the trim row.

3.6 A start-up run failed with NaN at near-zero current
   The HBT self-heating model returns NaN when the banks carry almost no current early in the
   ramp. The start-up testbench sets abstol=1e-14 and vntol=1e-7.

3.7 Operating points failed with the supply pin model
   With 1 nH and 0.5 ohm in series with VDD, the sp and noise operating points failed at some
   corners. The first Newton step from zero drove an HBT's thermal node to NaN, and every
   homotopy after it failed too. Option changes (noopiter, a shunt on every node, a nodeset on
   VDD) each mended some cases and broke others. The plain decks now take the operating point
   from a 20 us transient with the supplies on (optran), which settles the gain to within
   0.01 dB. The trim and loop benches, which need an exact point and can read the netlist,
   hold every HBT's thermal node at zero rise for the first step with a nodeset.

3.8 Trim searches failed at their fourth code
   On the extracted core 9 of 180 trim runs failed when the code changed, because every op
   starts again from zero. A retry by transient took ten minutes a sample and read up to 0.5 %
   off the settled current. The thermal nodesets of note 3.7 fixed both.

3.9 The tone testbench stopped on its last step
   The run stopped 60 fs after a PWL breakpoint of the tone, and on the extracted core the step
   collapsed there at two corners. The stop time now falls between two breakpoints.

3.10 The start-up testbench crawled at a crossing
   With fast HBTs and slow passives at -40 C the start-up run of the extracted core had not
   finished after 30 minutes. The core was settled after 15 us, but with abstol at 1e-14 the
   time step kept shrinking. abstol is now 1e-13 (vntol stays 1e-7), which runs the 30 us in
   6 s there and gives the same reading at the five corners.

3.11 Loop probes by instance name found nothing in the extracted core
   The extracted core is flat and its devices are renumbered. The probe now moves the elements
   on the loop's net that a rule accepts (by model and terminal). A first rule that broke the
   servos at VB1 left one of the two series RZ pieces on the load side, a path around the
   break, so each servo is broken at its follower gate behind RG1 or RG2 instead.

3.12 Every analysis of the block testbench took the 20 us transient again
   The first block testbench took its operating point from the same optran transient as the
   sp testbench, and ngspice solved it again before each of its five analyses, so the run
   took 108 s at tt. Newton from the thermal-node nodesets, as in the loop testbench, brought
   the run to 65 s, and its gain at 4.5 GHz lies within 0.02 dB of the sp testbench.

3.13 The large coupling capacitors missed their fit by 22 % and 29 %
   Cin and Cout, fitted as a capacitor with series resistance, missed their measured impedance
   by 22 % and 29 % RMS. At 6 to 12 pF the cap_rfcmim feed inductance takes the impedance
   through zero near the top of the fit range. The capacitor form now carries a series
   inductance (35 pH and 39 pH at tt), and both fits are within 2 %.

3.14 The supply nodes missed their fit by up to 19 %
   VCC1 and VCC2 were fitted as a conductance and a capacitance, and missed by up to 19 %
   because the bypass capacitor's own resistance and inductance raise the conductance of
   VCC2 thirteenfold from 1 to 9 GHz. Each supply node is now a conductance for the sense bank and a bypass
   capacitor with series resistance and inductance, within 6 %.

3.15 One sample of the long trim run failed at its operating point
   make trim-mc (doc/runs/trim_mc.txt) trimmed 1799 of 1800 samples. At ff_cold and 1.20 V the
   sample of seed 138 failed at its first op with "Transient op failed, timestep too small" at
   X460, the first of Q1's five Nx = 10 instances in the extracted core. Newton, gmin stepping,
   source stepping and ngspice's transient op all failed, and every node was left at NaN.

   The bias starts on that sample, so the failure lies in the solver. In scratch runs of the
   trim session deck with the same seed, supply ramps of 1 us, 10 us and 1 ms all settle at
   5.564 mA in Q1 and 55.55 uA in ITEST at code 7. An op from nodesets at that state converges
   at every code of the search, and so does an op from nodesets that hold the bias off (VBP at
   VDD, IM and the bank nodes at 0 V), which finds the same point. No stable off state was
   found. In make trim-seeds every op of every sample fails plain Newton from the thermal
   nodesets, every log reports NaN in an HBT's temperature limit, and dynamic gmin stepping
   recovers. On this sample the first matrix was singular, and gmin and source stepping never
   recovered.

   When an op fails, the trim tester now loads its deck again with a 10 us supply ramp and the
   options of the start-up testbench, runs it for 110 us, and loads the op deck again with a
   nodeset at each node's last voltage. The header's seed draws the same sample at each load.
   Every later op of the search starts from those nodesets, and trim.txt of the run names the
   code that failed. Seed 138 now trims from +11.28 % to 1.24 % at code 4 (make trim-seeds,
   doc/runs/trim_seeds.txt), with readings within 2 parts in 10^7 of an op from the same
   nodesets in a fresh session. In that run all 145 samples at ff_cold and 1.20 V trimmed,
   and only seed 138 took the ramp. Its failed op still costs about 9 minutes before the
   restart, because ngspice tries its own transient op first.

3.16 The macro netlist grounded the RF plane through its node name
   The first macro netlist with the RF ground plane named the core's ground node GND, and the
   pad model named its return port GND. ngspice takes GND as its global ground even inside a
   subcircuit, so every counted ground route of the macro and the output pad's return were
   shorted to the bench's ground. At ss_hot the gain read 17.56 dB in place of 17.84 dB and S11
   -8.06 dB in place of -7.00 dB (signoff sim signoff/grulna.toml sp, extracted core, not kept).
   The plane node is now PLANE and the pad's return port RET.

3.17 The loop bench read the servo loops as positive feedback
   With the macro's 0.22 ohm VDD route in place, the loop bench reported both servo loops as
   positive feedback at 10 Hz: the driver-side voltage for 1 V injected read 1.004 in place
   of 0.997. The stage currents move the whole core's supply through that route, a second path
   from the probe to the sense node that the two-injection formula does not separate, and with
   a return ratio near 300 it alone flips the sign of the result. With the route shorted the
   reading is 0.997 again. The tran and start-up benches, which keep the route, settle. The loop
   bench now shorts the VDD route in its copy of the macro netlist.

4. Crossings
------------

4.1 Ripple above 3 dB at three crossings
   make crossings (doc/runs/crossings.txt) found the gain ripple at 3.23 dB and 3.19 dB with
   fast HBTs and slow passives (cold at 1.26 V, hot at 1.14 V) and at 3.19 dB at ss_hot with no
   VDD pin inductance. With fast HBTs and slow passives the gain peaks at 20.2 dB near 4.5 GHz
   and is lowest at 3 GHz, and with no pin inductance at ss_hot it is lowest at 6 GHz. The
   damped decoupling was checked at 4 and 16 ohm (2.90 and 3.12 dB at ss_hot against 2.88 dB
   at 8 ohm). Three retunes of the inductors outside the core were run at the crossings and the
   nearest corners (make crossing-attempts, doc/runs/crossing_attempts.txt). L2 at 6.3 nH gave
   3.15, 3.11 and 3.21 dB, Lb at 2.9 nH gave 3.16, 3.12 and 3.35 dB with 3.04 dB at ss_hot,
   and L1 at 1.3 nH gave 3.67, 3.63 and 2.78 dB with 3.15 dB at ss_hot. Each retune moves the
   gain slope one way, which helps one end of the band and hurts the other. A flatter response
   needs a lower-Q stage-1 load, which costs gain at ss_fastrc, where 0.65 dB is left. It was
   mended by the on-chip stage-1 load of note 6.2, after which make crossings meets the row at
   every crossing.

5. Layout
---------

5.1 The first Rref unit touched the VCC comb
   RR1_1 and RR2_1 were drawn with contacts on both heads, so their lower ends met the VCC
   comb, and LVS showed VCC1 and VCC2 with one resistor end too many. The VCC comb was moved
   down and joined to the Rs units alone by short Metal2 links.

5.2 Port labels were not written
   A label given with the justification FREE is taken as a font name and nothing is placed.
   Ports are labelled with a justification and made ports with port make.

5.3 A stale cell replaced the one being drawn
   Magic reloads a .mag file left in its working folder, with subcells that were never saved,
   and the GDS write then failed. The core is built in a fresh folder under build/.

5.4 The RF ground plane broke the slit rule
   A solid TopMetal2 plane over both stages failed Slt.c.TM2 of the kit's deck (no TopMetal2
   wider than 30 um without a slit) at three places. The plane is cut into bands of 27 um by
   3 um slots that run along the current, bridged between them (note 5.10 gives their length),
   and Cc's clearance reaches the first slot row, because a sliver of 0.35 um below it broke
   TM2.a.

5.5 VB2 landed on the second stage's VSS strip
   Moving the stage-2 base feed right to make room for a larger Cc put the VB2 riser across the
   Metal3 VSS strip at the top of the stage, and LVS found VB1 and VB2 on VSS. The strip now
   ends left of the base feed.

5.6 The gate resistors ran under channel 0 in the compact bias cell
   With the banks and channel 0 lowered, the top heads of RG1 and RG2 (two pieces of 19 um)
   reached into channel 0's VSS track: LVS found four rppd ends on VSS, and KLayout a Metal2
   space of 0.07 um to the VSS riser. RG1 and RG2 are now four pieces of 9.5 um, whose heads
   stay 9 um below the channel.

5.7 RG1's climb crossed the VDD riser
   The climb of RG1's gate end rose at x 14, inside the 6 um VDD riser at x 13 to 19, which
   ran from channel 0's VDD track up; LVS found G1 on VDD and left G2 unmatched. The bias cell's
   VDD riser no longer has a fixed place among the top ports; it is laid out with the other
   risers from x 26, as wide as before.

5.8 The DAC's VSS strip stood too close to TRIM3
   Taking the DAC's whole VSS strip (18 um wide) up to the rail on Metal3 left 0.3 um to the
   TRIM3 pin over more than 10 um, against M3.f's 0.6 um for wide metal. The VSS line is now
   6 um wide and 9 um from the strip's right end, 8 um clear of TRIM3.

5.9 Narrow pins held no via
   On fingers of 0.13 um the strip pins must be 0.29 um wide to keep their Metal2 space, and
   the via area under them, 0.19 um wide, held no cut (Magic's Via1 squares need 0.2 um), so
   the strips of such a device stayed open. A test row with two such devices showed it; the
   via area is now at least 0.2 um wide under every pin.

5.10 The plane's slots ran too long beside its bands
   The slots of the RF ground plane were 60 um long, and each left 3 um of space between two
   27 um bands over its whole length, 17 places in all, against TM2.bR of the kit's layout
   rules: 5 um of space beside a TopMetal2 line wider than 5 um over a run of more than
   50 um. The sign-off's DRC passed the core, and the kit's KLayout deck run alone reports no
   TM2.bR there (signoff/pending, row tm2_wide_space). The slots are now 45 um long with
   20 um bridges between them, and the project's count of such spaces (``make test``) finds
   none on the drawn core. The slots of the first and second rows no longer reach the plane's
   right edge, where they had cut two pieces of TopMetal2 off the plane, each left floating
   with 0.4 to 0.7 fF to C2 and under 0.2 fF to RFOUT (``signoff extract`` of the core at commit
   074d880); the pieces are now part of the plane.

6. Grounds, supplies and power
------------------------------

6.1 Stage 2 returned through about 11 ohm that extraction did not see
   The first drawn core returned Q2's emitters and the bypass grounds to the one VSS pin at the
   far corner through about 125 squares of Metal3 and Metal4, and its supply feeds dropped 60 to
   80 mV (grulna design review, section 2, cases R10 and R11). The stages now sit under one
   TopMetal2 plane with a landing beside RFIN and one under Q2, the supplies are fed on
   TopMetal1, and every counted route is carried in the macro netlist (datasheet, section 8.5).

6.2 A strong bypass at the VCC1 port lost the band shape
   With Cbyp1 raised to 6.5 pF at the VCC1 port and the plane in place, the gain at ss_hot
   peaked at 20.8 dB near 3.5 GHz, the ripple was 4.36 dB, S11 -4.54 dB and S22 -9.39 dB
   (signoff sim signoff/grulna.toml sp --corner ss_hot, extracted core, not kept). The old
   flatness rested on L1's series resonance with the 2.4 pF Cbyp1 and on the path through Rs1
   and VDD behind it, which trimmed the low band. A stronger bypass alone removed both. L1 now
   lands on Ct1 (about 1 pF), damped by Rt1 (about 40 ohm) to the feed VF1, which Cbyp1 (about
   7.4 pF) holds at RF ground. The load is shaped on chip, and the inductors, Rd1, Rd2, Rf, Cc
   and Cex were retuned on the extracted core at ss_hot, ff_cold and ss_fastrc together.

6.3 The substrate returned through the far VSS pin
   With the bias, DAC and substrate ground apart from the RF plane, S22 at ss_hot was -9.5 dB
   with 0.3 nH between the two RF ground pins at the host and -7.0 dB with 0.6 nH (scratch
   runs on an edited copy of the extracted core, not kept). The output node's capacitance to
   the substrate, from Q2's collector and Cout's bottom plate, returned through the VSS pin at
   the far corner and then the host's join. VSS now joins the plane at the first stage's VSS
   strip, so the core has one ground net. The same copy then gave -11.9, -11.3 and -11.0 dB
   with 0.3, 0.6 and 1 nH, and the retuned design keeps S22 below -13 dB up to 2 nH.

6.4 The supply power stayed above 9.5 mW at tt
   The first drawn core drew 10.15 mW at tt. Three attempts were made at 9.5 mW.

   1. Q2 at 2.5 mA in place of 3.0 mA, with Rs2 of ten units in place of twelve, cost about
      1.1 dB at every corner, which the retune of note 6.2 won back. The power bench gives
      9.55 mW at tt (signoff sim signoff/grulna.toml power --corner tt, extracted core). This
      is the design as built.
   2. Q2 at 2.25 mA, with Rs2 of nine units, draws 9.27 mW and keeps every target but the
      gain at ss_fastrc, 16.97 dB against 17.0 dB.
   3. Q1 at 4.5 mA, with Rs1 of nine units, draws 8.97 mW and keeps every target at the five
      corners (gain 17.48 dB at ss_fastrc, noise figure 2.67 dB, S11 -6.25 dB at ff_cold). It
      moves the first stage off the 5 mA of its minimum-noise current density, a nine-unit
      Rs1 breaks the symmetric interleave of the bank row, and the trim target and ITEST ratio
      would change with it, so it was not built.

   Attempts 2 and 3 are scratch runs of the sp and noise benches on copies of the extracted
   core with one Rs2 or one Rs1 unit removed, at the five corners with the host's join at
   2 nH, and an op of the same decks at tt for the power (not kept). The best figure that keeps
   every design target in the design as built is 9.55 mW, 0.05 mW above the target.

6.5 The ripple target missed with no VDD pin inductance at ss_fastrc
   make crossings (doc/runs/crossings.txt) gives 2.60 dB of ripple at ss_fastrc with 0 nH in
   the VDD pin, against the 2.5 dB design target, with the specification's 3.0 dB row met. With
   no pin inductance the supply is a stiff AC ground at the input side, and the damped
   decoupling then gives the RF ground plane a second path of about 8 ohm to the input's
   ground, beside the plane's 180 pH to VSSRF, which lowers the gain at 4.5 GHz by 0.55 dB and
   tilts the band. Three retunes of the inductors outside the core were run on copies of the
   extracted core (scratch runs of the sp bench with the host's join at 2 nH, not kept), each
   at ss_fastrc with 0 nH and at ff_cold with 150 fF at RFIN, where S11 is closest to its
   target.

   1. L1 1.95 nH, L2 3.66 nH, Lb 1.51 nH, Le 0.345 nH: ripple 2.43 dB, S11 -5.86 dB.
   2. L1 1.80 nH, L2 3.78 nH, Lb 1.57 nH, Le 0.300 nH: ripple 2.42 dB, S11 -5.78 dB.
   3. L1 1.87 nH, L2 3.80 nH, Lb 1.62 nH, Le 0.333 nH: ripple 2.53 dB, S11 -6.02 dB.

   Each trades the one target against the other, so the inductors stay as built (L1 1.8 nH,
   L2 3.9 nH, Lb 1.72 nH, Le 0.333 nH), and the best ripple with every other target met is
   the 2.60 dB above.


7. Modes
--------

The notes of this section come from scratch runs of the sign-off benches, on the schematic of
the bias cell while it was designed and on the extracted core once it was drawn, and from one
sign-off run made before the final retune of servo 2. Those runs are not kept.

7.1 The faster servo 2 lost its phase margin
   Four times the tail current and a quarter of the compensation left servo 2 with 28 degrees
   at tt on the schematic. Q2's base feed (about 15 kohm into 5 pF) puts a pole of the plant
   near 2 MHz, and near 1 MHz at ff_cold, where the loop wanted to cross. Each servo's Miller
   capacitor is now 5.4 pF with a series resistor (20 kohm for servo 1, 28 kohm for servo 2)
   whose zero sits near 1 to 1.5 MHz.

7.2 Servo 2 crossed too high at ff_cold on the extracted core
   With a 2.4 µA tail the sign-off run gave servo 2 41.7 degrees at ff_cold on the extracted
   core (50.9 degrees on the schematic), against the 45 degree row. The plant gain there is
   about twice its tt value. Three tails were run on the schematic and then on the extracted
   core: 1.5 µA gave 58.8 degrees but Q2's gain woke in 5.4 to 5.8 µs, 1.8 µA gave 58.6 degrees
   on the schematic and 5.4 µs at ss_cold, and 2.0 µA gave 49.2 degrees on the extracted core
   with the gain awake in 5.0 µs at ss_cold. The tail is 2.0 µA, and the wake-up row is met
   without margin at ss_cold.

7.3 Q1 overshot to 276 % of final at wake-up
   The cascode bias charged about 30 pF of cascode gates from 3 µA, so the master diode could
   not sink its current and IM rose to 0.75 V, overdriving the sinks and the servo tails. The
   cascode bias now runs at 12 µA. A VCN preset to VDD while off raised the off current to
   0.5 µA through the sinks' leakage and was not kept.

7.4 The reference settled slowly after EN rose
   After the start-up kick the PTAT loop, crossing near 200 kHz, took about 3 µs to settle. The
   PTAT amplifier is four times its old size at the same current densities. Scaling its tail
   alone moved the PTAT current by 9 %, because the balance that holds VBP at AX broke.

7.5 The faster servo added 0.9 % to Q1's trimmed current
   Four times the current in the output stage left the mirror nodes X and O apart, a
   systematic offset of +0.9 %. The output device is now 96/1 µm, at its mirror load's density,
   which leaves +0.16 %.

7.6 The 2 µs wake-up stretch was not reached
   Presetting the compensation charge while off (Z pulled up, a series switch at RZ) woke Q1
   in 0.47 µs at tt, but the servo then followed the reference's own start-up transient and Q1
   peaked at 336 % of final at ff_cold; a four times larger cascode bias and a weaker start-up
   kick brought that only to 224 %. It was not kept, and the stretch rows stay missed (Q1 in 3.5
   to 4.6 µs, the gain in 3.8 to 5.0 µs on the extracted core).

7.7 The enable testbench read its figures wrongly or too slowly
   The tone bursts' RF current in the supply crossed the 1 µA off limit, so the turn-off time
   read 1.9 µs; the supply current is now read between bursts. A time written into a meas line
   keeps six digits, 1 ns off past 100 µs, so the burst powers are integrated over masked
   windows. A step collapse in a burst at ss_hot was mended with abstol 0.1 nA and vntol 10 µV,
   and a transient that stops early is refused. Bursts every 400 ns with a 20 ns step lost the
   last burst, so the bursts stay every 200 ns with a 5 ns step and the timeline was shortened
   (EN at 3 µs, 6 µs on, 1.5 µs off). The off current at 27 C and 85 C first ran the whole
   enable bench at two more temperatures, fifteen runs of about ten minutes, and now has its
   own short testbench (off.sp).

7.8 Halving or trimming the reference legs missed the low-power rows
   Fingers narrowed to 3.75 µm to explore the LP currents lost current to the narrow-width
   effect (42 % for a nominal 50 %), so the sinks are split into fingers of the master's shape.
   One-finger cascodes of 15 µm ran sink 1 1.1 % low in full mode, at twice the master's
   current density, and are 30 µm in two fingers. On the schematic, 3/4-finger units (Q1 at
   5.75/8, Q2 at 1.75/4) met every LP row with almost no margin, and on the extracted core,
   with the faster servos' 0.2 mA of added bias, they gave 6.28 mW at tt and 11.75 dB at
   ss_fastrc. Whole fingers (Q1 at 5/8, Q2 at 2/4) with the ITEST copy off in LP give 5.83 mW
   at tt, 12.44 dB at ss_fastrc and -5.10 dB of S11 at ff_cold on the extracted core, so S11
   keeps 0.1 dB of margin.

7.9 The zero resistors reached past their room in the compact bias cell
   RZ1 in pieces of 19.5 µm sat on the VB1 port stack and its heads reached channel 0, which
   shorted VB1 to Z1 in LVS; RZ2 in pieces of 18.3 µm left 0.06 µm of Metal1 to channel 0's
   first track (M1.b). Both are now pieces of at most 13.75 µm, RZ1 beside the bank and RSU
   moved right by 1.5 µm.

8. Power-up and loop margin
---------------------------

The notes of this section come from scratch runs of the start-up, enable and loop benches with
``signoff sim``, first on the schematic of the bias cell and then on the extracted core, which
are not kept.

8.1 Q1 took up to 4.3 times its current after a supply ramp
   After a 1 µs ramp Q1 peaked at 433 % of final at ff_cold and 157 % at tt (start-up bench,
   extracted core), because the servos' output PMOS turned on with the supply while their
   amplifiers were still unbiased. After a 1 ms ramp it peaked at 265 % at ff_cold and 204 %
   at ss_cold: below about 0.27 V of headroom over the PTAT core's VBE, MPA and MPB leave
   saturation, the loop drives VBP 50 to 150 mV low, and the DAC's saturated PMOS then give IM
   up to 150 mV above its final value. Two changes hold Q1 under 110 %. A ready detector (an
   IM copy against a weak pull-up, two inverters) holds VB1 and VB2 low and the servo outputs
   high until IM is up, as EN does. A PMOS cascode (MCAS) between the DAC output and IM, its
   gate on the PTAT amplifier's tail node AT, keeps the DAC's drain near PA, so the DAC starves
   with MPA. The IM diode is 29.3 µm in place of 30 µm, which puts the reading at code 7 back
   within 0.2 % of its old value, so the trim codes of the corners hold.

8.2 Other power-up fixes that failed
   A ready detector that compared VBP with AX never released at the cold corners, because VBP
   and AX stay together while the core is starved. A cascode gate from a follower of PA left
   157 to 166 % after 1 ms. Pulling AT low while EN is low drew several µA from VBP's pull-up
   through MN2 while PA decayed. A start tail on AT that stayed on brought the 1 ms peaks back
   to 136 to 139 % (0.5/10 µm) and 220 to 286 % (1/5 µm), since it moves the cascode's gate.
   The cascode alone slowed the wake-up at ss_cold to 5.4 µs on the extracted core: with EN
   low AT floats high, and the cascode stays off until the tail, fed from IM, pulls it down. A
   start tail on AT that is on only while EN is high and IM is not yet up mends that: 4 µm
   woke the gain in 5.0 µs but let Q1 peak at 112.6 % after a 1 µs ramp at ff_cold, and 2 µm
   gives 5.0 µs and 107.9 %.

8.3 A 1 ms ramp stalled at ff_cold
   With the first ready detector (a 5 µm sink against a 0.5/20 µm pull-up) the 1 ms ramp at
   ff_cold stopped at 530 µs with a time step too small in the start-up diode QS1, whose
   current was near zero at -40 C. Neither rshunt nor a tighter abstol, a shorter step or a
   lower integration order mended it. A 10 µm sink against a 0.5/10 µm pull-up takes the
   circuit past that point.

8.4 The loop bench read the servos as positive feedback with the VDD route in place
   The two-injection formula and a single voltage injection at the sense follower's gate both
   read each servo as positive feedback at 10 Hz with the 0.22 ohm route in place. The servo
   margins are now read from a 6 mV step of each servo's target, with the route in place; the
   PTAT loop keeps its two-injection reading. The step read servo 2 at 43.5 to 44.0 degrees at
   ff_cold (24 % overshoot), against 49 degrees from the two-injection reading with the route
   shorted, and the route moved the step's reading by 0.7 degrees only. The series resistor
   RZ2 at 0.5, 0.7, 1.5 and 2 times its value gave 39.8, 44.7, 32.4 and 18.4 degrees, and a
   70 µm Miller capacitor 54.8 degrees but a wake-up of the gain in 5.8 µs at ss_cold. Servo
   2's tail trades the margin against the wake-up (extracted core, gain within 0.5 dB at
   ss_cold, tt, ff_cold and ss_hot):

   ======  =========  =================================
   tail    margin     gain awake (µs)
   ======  =========  =================================
   2.0 µA  44.0 deg   5.0, 3.8, 4.0, 4.4
   1.83    47.9       5.6, 4.2, 4.4, 4.6
   1.67    -          5.8 at ss_cold
   1.5     57.3       3.8, 5.2, 5.6, 5.4
   1.33    63.4       3.8, 5.8, 5.6, 5.8
   ======  =========  =================================

   At ss_cold the higher tails ring through the 0.5 dB window and the lower ones slew too
   slowly elsewhere, and no tail meets both rows. The tail is 1.83 µA (4.4 µm), which meets
   the loop-margin row of the specification; the wake-up row misses at ss_cold and stands in
   signoff/pending. RZ2 at 0.8 and 1.2 times its value left ss_cold at 5.6 µs.

9. grulna_diff
--------------

The notes of this section come from scratch runs of grulna_diff's schematic with the estimated
wire loads and the digitizer load, some on stage 2D alone, which are not kept.

9.1 The first tail tank left 7 to 8.5 degrees of phase error
   The plan's tank (Lt 9.6 nH, Ct 150 fF, 30 fF in the coil, 40 fF of wiring) resonated at
   3.4 GHz, and the slope of the tail's susceptance swept the tail term by about 9 degrees over
   the band: 7.0 degrees at tt and 8.5 at ss_fastrc. A 20 nH coil with no MIM across it sweeps
   4.7 degrees, centred against the device term. 18 nH reached 3.26 degrees on the mismatch
   run, every worst case at 3 GHz.

9.2 The balance was first read against the source's ground
   With both outputs referred to node 0, 2 nH of host join away from the digitizer, the
   ground bounce common to both outputs added about 4 degrees: -7.1 to -3.0 degrees at
   ss_fastrc with 350 fF. The balance is read against the digitizer's return (hout).

9.3 The ripple reached 3.7 dB with 350 fF
   RL of 100 ohm with about 0.45 pF on each output put the output pole at 3.5 GHz, so the
   350 fF end fell steeply: 3.2 dB at tt and 3.7 dB at ss_fastrc. RL is 70 ohm with 1.8 nH
   of peaking. 75 ohm with 1.6 nH cut the ripple at ff_cold but left ss_fastrc at 22.6 dB and
   2.2 dB with 350 fF.

9.4 A longer L1 tilted the wrong way
   With Rd1 across it, a longer L1 raises the low band more: 2.2 nH gave +1.5 dB at 3 GHz,
   +0.5 dB at 6 GHz and 3.5 dB of ripple. L1 stays at 1.8 nH.

9.5 The 0.4 V compression target is missed with 350 fF in the cold
   The output compresses where the tail current meets the output impedance at 4.5 GHz, which
   the load sets at 350 fF: 0.27 V peak-to-peak at ss_cold and ff_cold, where 100 ohm gave
   0.26 V. About 45 % more pair current (about 1.6 mW) would reach it, which the power target
   does not leave. The 0.2 V limit holds.

9.6 The testbenches misread the tone
   A time written into a control line keeps six digits, so a 1 ms ramp measured the tone from
   its start (26.08 dB in place of 25.34 dB); the transient is now in the netlist and the
   windows are vector masks. Linear resampling between ngspice's uneven time points lost up to
   1 % of the tone, which broke the compression run's level detection; it resamples with a
   cubic spline.

9.7 B1 keeps a small margin at low frequency
   The least B1 of the mixed-mode two-port lies at 50 MHz, the first point of the sweep, at
   0.008 to 0.020, where the review's runs found 0.119. It is met at every corner.

10. Trim and start-up on the drawn core
---------------------------------------

The notes of this section come from the clean-clone CI run of the core with the power-up hold
(section 8) and from scratch runs of the trim and enable benches with ``signoff sim`` and of
operating points on the extracted core without mismatch, which are not kept.

10.1 The LP trim row missed by 0.02 % at ff_cold
   One trim sample at ff_cold and 1.26 V left Q1's LP current 4.02 % from its target after the
   full-mode trim (limit 4 %). Over the 180 samples the full-mode error had a mean of +0.6 %
   at tt, +1.0 % at ff_cold and +0.3 % at ss_hot, and the LP current stood another +0.6 %,
   +1.0 % and +0.5 % above 5/8 of the full-mode current, so the two added. Without mismatch at
   tt, servo 1 held VCC1 0.58 mV below REF1 in full mode and 0.77 mV in LP (0.38 % and 0.79 %
   of the sense drop), where the schematic gave 0.09 mV: on the drawn core X1 sat 21.5 mV
   below O1, on the schematic 3.5 mV. The schematic gave MQ1 one finger of 48 µm and the
   layout draws four of 12 µm, and the kit's model gives a narrower finger a higher threshold
   (an NMOS diode at 1.2 µA and L = 10 µm: 0.167 V as one 24 µm finger, 0.184 V as two of
   12 µm; MQ1 at IM's gate: 41 µA as one finger, 29 µA as four), so the drawn MQ1 sank less,
   MO1 carried less and O1 stood higher. The bias schematic now gives each of the 20 devices
   that the layout draws in fingers the same fingers.

   A load mirror ML1A/ML1B of two 9 µm fingers in place of one of 12 µm set X1 level with O1
   (6 mV above at tt, 2 mV below at ff_cold), took the offset under 0.2 mV in both modes and
   the LP error of 20 samples at ff_cold and 1.26 V to 3.17 %, but let Q1 peak at 118.4 % of
   final after a 1 µs supply ramp at ff_cold against the 110 % row (108.4 % with the 12 µm
   mirror): the larger mirror gate slows servo 1's turn-around after the power-up hold. One
   18 µm finger made the core 250 130 µm², over its row. MQ1 at L = 7 µm, which sinks about
   what the schematic's one finger did, moved the schematic's Q1 against ITEST by 0.1 % only.
   The mirror stays 12 µm, and the two ratios that the offset moves are sized for it: the
   ITEST copy's eight fingers are 7.6 µm in place of 7.5 µm (1.3 % wider than the sink's),
   and the three full-mode sink fingers MKR16 to MKR18 are 7.665 µm (2.2 % wider), which
   moves the trimmed LP current by -1.3 % and the full-mode one by -0.5 %. A wider ITEST copy
   alone (7.57 µm) reached the same LP error but put the schematic's Q1 0.51 % under 100
   times ITEST at tt, past the 0.5 % of the ITEST tracking test; with both ratios it stands
   at +0.02 % and -0.28 %. In 20 samples at ff_cold and 1.26 V the LP error then reached
   2.73 % and the full-mode error 2.14 % (means +0.21 % and +0.14 %), in 10 at ss_hot and
   1.14 V -2.14 % and -1.58 %, and in 10 at tt -1.32 % and -1.24 % (extracted core). The
   ready detector's sink MRDN, drawn as two fingers of 5 µm, stalled the 1 ms ramp at ff_cold
   in QS1 again (note 8.3) once the schematic took its fingers, and is now drawn as the one
   10 µm finger that note 8.3 sized.

10.2 The start-up fault no longer failed the start-up row
   With RSU tied to VSS the core still started after every supply ramp of the start-up bench
   once the power-up hold was in, so the planted fault failed nothing. After EN rises from
   low, where VBP was held at VDD, the same fault leaves the core off at ss_cold (Q1 at
   0.8 nA, the tone gain at -34 dB) and starts it 5.6 µs late at tt from leakage. The fault
   is now aimed at the wake-up row. The enable bench read such a part as woken at 0 µs,
   because a part that never wakes holds its final values from the start; it now refuses to
   time a part whose tone gain in the last burst is under 0 dB.

10.3 A trim sample hung in ngspice's transient operating point
   In a 20-sample trim run at ff_cold and 1.26 V, the second code of sample 9 failed dynamic
   gmin, true gmin and source stepping from the first op's solution, and ngspice 45 fell back
   to its 10 µs transient operating point, which had not ended after 7 minutes. The session
   now cuts that fallback to 1 ps after each load with ngspice's optran command, so that a
   failed op returns at once and is refused; the command's first three fields set the direct
   iteration, gmin stepping and source stepping as the decks did. With it, every op of that
   sample converged by dynamic gmin stepping and the sample trimmed to 0.19 % in 59 s (trim
   bench, extracted core).

10.4 A trim sample failed its LP op after the ramp restart
   In the clean-clone CI run of the core with the resized ITEST copy, 179 of the 180 trim
   samples trimmed (the LP error at most 2.54 %, the full-mode error at most 2.32 %), and
   sample 16 at ff_cold and 1.26 V failed its LP op at every stepping, again after a restart
   from a supply ramp. Three other samples there had needed the ramp. With gmin steps of a
   factor of 3 in place of 10 (option gminfactor) the LP op of sample 16 converged at once, but
   after the ramp two of the others converged only at a factor of 10. A failed op is now taken
   again with the finer steps, then from a ramp, and after the ramp with either factor. The
   four samples then trim to 2.14, 1.22, 1.94 and 1.92 % in full mode and 2.73, 1.39, 2.27 and
   2.49 % in LP (trim bench, extracted core, on the CI run's headers and netlist); the other
   176 samples take no retry and keep their figures.

11. Servo 1 at the crossing of fast HBTs with slow passives
-----------------------------------------------------------

The notes of this section come from the loop bench on the extracted core, from scratch runs of
its deck with element values changed in a copy of the extracted netlist (source degeneration as
ideal resistors), and from candidate copies of the project that were drawn, extracted and run
with ``signoff sim``. Those runs are not kept.

11.1 The loop bench read servo 1's margin from its step response
   The bench took each servo's margin from the overshoot of its stage supply after a step of
   its target, through the second-order relation between overshoot and phase margin, with the
   VDD pin fed from an ideal source. Servo 1's closed loop has a zero, so its overshoot read
   high margins: 67 degrees in the crossing record, and 73 degrees wherever the overshoot was
   under 0.2 %. The bench now breaks each servo at its output, between VB and the stage's
   base feed resistor, and takes the loop gain by double injection from 1 Hz to 10 GHz with
   1 nH and 0.5 ohm in the VDD pin, so the feed, the stage, the sense route and the pin lie
   inside the loop. The return ratio at 1 Hz is then +1881, a negative-feedback loop, where
   the break at the sense follower's gate had read both servos as positive feedback (notes
   3.17 and 8.4). With fast HBTs and slow passives at 1.26 V and -40 C, code 10, servo 1 read
   38.4 degrees at a crossover of 3.31 MHz with 7.97 dB of gain margin, against 46.9 degrees
   at ff_cold and 94.3 at tt. The row servo1_margin of the crossing configuration holds it
   there, and its first run failed at 38.38 degrees.

11.2 Servo 1 lost its phase margin with fast HBTs in the cold
   The 11 kohm base feed (Rbf1 5 kohm, Rb1 6 kohm) made the plant's gain follow beta. Q1's
   five instances have an r_pi of 1.7 kohm at ss_hot, where beta is 317, and 14.8 kohm with
   fast HBTs at -40 C, where beta is 2770, so the loop gain at 1 kHz ran from 107 to 1428 and
   the crossover from 0.38 to 3.31 MHz. The feed with Cin (5.4 pF to the source) put a pole
   near 3.7 MHz there, and RZ1 with MO1's gate and the mirror added more lag, so the phase
   fell from -89 degrees at 1 MHz to -139 degrees at 3.2 MHz. Scratch runs at the crossing
   gave servo 1 the margins below.

   ===============================================  ================  ============
   Change                                           Margin            Crossover
   ===============================================  ================  ============
   RZ1 at half                                      43.9 deg          2.32 MHz
   CC1 at twice its area, over the core area row    50.7 deg          3.18 MHz
   tail at half, so VB slews at half the rate       76.4 deg          1.62 MHz
   short feed (Rb1 6 µm, Rbf1 5 µm) alone           18.4 deg          5.94 MHz
   short feed, RZ1 at half, 40 kohm per source      72.6 deg          1.70 MHz
   tail and CC1 at half, RZ1 at 0.7 or 1 times      39.2 to 41.5 deg  2.0 to 2.2 MHz
   fixed feed, RZ1 at half, pair of 12/20 µm        33.5 deg          2.67 MHz
   ===============================================  ================  ============

   The fixed feed is that of the fix below. Drawn in a candidate copy, the source resistors'
   three new nets took 3.5 µm of channel height in the bias cell and the core to 250 133 µm²,
   over the core_area row. The fix
   shortens the base feed to Rb1 14 µm (3.7 kohm) and Rbf1 2 µm (0.6 kohm), which lifts the
   slow corners' loop gain and Cin's pole, and slows the fast cold corner with a pair of two
   3/10 µm fingers in strong inversion, whose gm is lower at the same tail current, so VB
   still slews at the tail's rate at wake-up, with RZ1 at 10 kohm (zero near 3 MHz). On the
   drawn candidate the loop bench gave servo 1 59.0 degrees at 2.46 MHz with 15.3 dB of gain
   margin at the crossing and 87.4 degrees at tt. Against the clean-clone CI run before the
   change (commit ae2948b), that after it (commit 7d02f15) gave: noise figure 0.04 to 0.06 dB
   higher and gain 0.04 to 0.06 dB lower, since Rb1 shunts the base more; S11 0.12 to 0.16 dB
   lower; Q1's wake-up 4.03 to 4.74 µs in place of 3.59 to 4.58 µs, the gain's unchanged;
   Q1's peak after a 1 µs supply ramp at ff_cold 101.2 % in place of 108.8 %; and the worst
   trimmed error 3.04 % in place of 2.32 % in full mode and 3.62 % in place of 2.73 % in LP,
   from the smaller pair's offset.

11.3 grulna_diff's tone testbench stopped after the 1 ms ramp
   In the clean-clone CI run at commit 7d02f15, grulna_diff's tran testbench stopped at ss_cold
   with the 1 ms supply ramp at the start of the tone, 1.019 ms, with a time step of 1.25e-18 s,
   so its rows function and powerup_peak had no value there. With the 1 ms ramp the largest
   step is 1 µs and ngspice's smallest 10 as, and two breakpoints at the tone's start lay
   closer than that. The testbench now merges breakpoints closer than 1 ps (option minbreak),
   a tenth of the tone's PWL step. All ten runs of the five corners and both ramps then
   completed (``signoff sim``, schematic), with Q1 peaking at 100.34 % of final at most.
