.. ---------------------------------------------------------------------------
.. datasheet.rst  grulna low-noise amplifier datasheet
.. ---------------------------------------------------------------------------

grulna datasheet
================

3 to 6 GHz SiGe HBT low-noise amplifier hard macro on IHP SG13G2, with a bias trimmed at test.

1. Description
--------------

grulna is a two-stage low-noise amplifier for the room-temperature stage of a qubit readout
receiver. It runs from 1.2 V, has 50 ohm input and output, and its first-stage collector current
is trimmed once at 27 C so that every channel of a many-channel chip runs at the same current.

The first stage is an inductively degenerated common-emitter stage. Q1 is five npn13G2
instances (Nx = 10) at 5 mA. The series base inductor Lb resonates the input capacitance, Le sets
the real part of the input impedance, and a small base-emitter MIM (Cex) brings the input
resonance into the band. Its collector load is L1, damped by Rd1, whose cold end lands on a
small MIM capacitor Ct1 and a resistor Rt1 to the stage's feed VF1. L1 and Ct1 resonate below
the band, so the load rises across the band and offsets the falling gain of the input network,
and Rt1 damps the resonance. Cbyp1 holds VF1 at RF ground, so the shape is set on chip and does
not depend on the sense resistor, the supply or the host's VDD pin. The second stage is a
common-emitter stage (three npn13G2, Nx = 6, at 2.5 mA) with resistive shunt feedback through a
MIM capacitor and a damped choke L2, bypassed by Cbyp2. It sets the 50 ohm output and flattens
the gain.

Both stages sit under one RF ground plane drawn on TopMetal2. Q2's emitters, the bypass and
decoupling capacitors and the base-feed filters return on it, and it reaches the core's bottom
edge at two landings, one beside RFIN for VSSRF and one under Q2 beside RFOUT for VSSOUT. The
bias, DAC and substrate ground joins the plane inside the core, so the core has one ground net,
VSS, and the macro's three ground pins reach it through counted routes (section 8.2).

A ΔVBE PTAT core biases both stages, so gm and the input match hold from -40 to 85 C. Each stage
current is set by a collector-current servo that compares the drop across a small sense resistor
in the stage's supply feed (Rs1, Rs2) with the drop of a PTAT sink current across a replica
resistor built from the same units (Rref1, Rref2). Rref1 is 100 times Rs1 and Rref2 100 times
Rs2. A 4-bit DAC trims the reference current in steps of 3 %. The four inductors are lumped
models outside the drawn core, grulna_core.

The signal path runs left to right in the block diagram below. The dotted frame is the edge of
grulna_core.

.. code-block:: text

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

The two gain stages are drawn below from their xschem schematics.

.. figure:: grulna_stage1.png
   :width: 90 %

   Stage 1, grulna_stage1.

.. figure:: grulna_stage2.png
   :width: 90 %

   Stage 2, grulna_stage2.

The drawn core contains both stages under the slotted TopMetal2 RF ground plane (bottom) and
the bias above them: its Rs/Rref rows and resistors along its bottom edge under the VDD trunk,
its MOS rows on the left, and on the right the loop-filter capacitors with the trim DAC and the
PTAT array above them. The damped VDD decoupling stands at the right.

.. figure:: grulna_core.png
   :width: 70 %

   Layout of grulna_core (make picture).

2. Pins
-------

The macro grulna has the pins below. Every pin is at core level, and the bond pads and ESD
protection belong to the host chip.

=========  ==============  ===================================================================
Pin        Direction       Description
=========  ==============  ===================================================================
RFIN       input           RF input, 50 ohm, DC-blocked inside the macro
RFOUT      output          RF output, 50 ohm, DC-blocked inside the macro
VDD        supply          1.14 to 1.26 V
VSS        ground          ground of the bias, the DAC and the substrate, joined to the RF
                           ground plane inside the core
VSSRF      ground          RF ground beside RFIN, return of Le, on the RF ground plane
VSSOUT     ground          RF ground beside RFOUT, on the RF ground plane
EN         input           enable, CMOS levels to VDD; low turns the whole macro off (section 4.6)
LP         input           low-power mode, CMOS levels to VDD; high lowers both stage currents
                           (section 4.7)
TRIM3      input           trim code, most significant bit, CMOS levels to VDD, static after test,
                           kept by the host across EN cycles
TRIM2      input           trim code bit 2
TRIM1      input           trim code bit 1
TRIM0      input           trim code, least significant bit
ITEST      analog output   current sink carrying a 1:1 copy of the reference current, tied to
                           VDD in use
=========  ==============  ===================================================================

The drawn core grulna_core has the ports below, labelled on metal at its edge. Its inductor
nodes are ports, so that the inductors can stay outside the cell. VDD, RFOUT, TRIM3 to TRIM0
and ITEST are as on the macro. The core's one ground port VSS has three labelled landings,
listed with their places in the table after it.

=========  ==============  ===================================================================
Port       Direction       Description
=========  ==============  ===================================================================
IN1        input           stage-1 input behind Lb, DC-blocked by Cin
E1         analog          emitters of Q1, to Le
C1         analog          collector of Q1 and input of stage 2, to L1
VCC1       analog          cold end of L1 on Ct1, fed through Rt1 from the sense resistor Rs1
C2         analog          collector of Q2, to L2
VCC2       analog          stage-2 supply behind the sense resistor Rs2, to L2
RFOUT      output          RF output, DC-blocked by Cout
VDD        supply          supply of the bias, the DAC, Rs1, Rs2 and the decoupling
VSS        ground          ground of the core, with the RF ground plane
EN, LP     input           mode pins, gates inside the bias cell
TRIM3..0   input           trim code
ITEST      analog output   reference current copy
=========  ==============  ===================================================================

The ports at the core's edge lie as below, in µm in the core's frame, whose bottom edge is
y = 0. The RF pins and their inductor nodes are on the bottom edge.

=========================  =========  ==========================  ======================================
Port                       Layer      Place                       Note
=========================  =========  ==========================  ======================================
IN1                        Metal3     left edge, y 64.5 to 69.5
VSS, landing of VSSRF      TopMetal2  bottom edge, x 12 to 56     beside RFIN, input side of the plane
E1                         Metal3     bottom edge, x 140 to 150   Q1's emitter plate
C1                         Metal3     bottom edge, x 208 to 213
VCC1                       Metal3     bottom edge, x 234 to 244   tab of Ct1's plate
VSS, landing of VSSOUT     TopMetal2  bottom edge, x 409 to 460   over Q2's emitter plate
C2                         Metal3     bottom edge, x 462 to 467
VCC2                       Metal3     bottom edge, x 472 to 477
RFOUT                      Metal3     bottom edge, x 521 to 531   tab of Cout's plate
VDD                        TopMetal1  left edge, y 216.5 to 226.5
VSS                        Metal4     top left corner             bias, DAC and substrate
ITEST                      Metal3     top edge, x 22.25 to 24.75
EN                         Metal3     top edge, x 334.3 to 335.3
LP                         Metal3     top edge, x 335.9 to 336.9
TRIM0 to TRIM3             Metal3     top edge, x 349.5 to 364.1  2 µm each, 4.2 µm apart
=========================  =========  ==========================  ======================================

3. Ratings and operating conditions
-----------------------------------

3.1 Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No absolute maximum rating of grulna is characterised. No overvoltage, RF overdrive, stress or
ESD run was made. The voltage and current limits of the kit's devices (low-voltage MOS, npn13G2,
rppd and the MIM capacitors) apply as the IHP SG13G2 process documentation gives them, and they
were not checked here beyond the operating range below.

3.2 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of this datasheet is given for the conditions below. Operation below -40 C,
cryogenic operation included, lies beyond the kit's models and is not claimed.

============================  =======  =======  ===========  ====  ================================
Parameter                     Min      Typ      Max          Unit  Note
============================  =======  =======  ===========  ====  ================================
Supply voltage VDD            1.14     1.20     1.26         V
Temperature                   -40      27       85           C     temperature of the kit's models
Trim temperature                       27                    C     section 6
Source and load impedance              50                    ohm
TRIM3..0 levels               0                 VDD          V     static after test
EN and LP levels              0                 VDD          V     static, or EN switched, 4.6
ITEST voltage at test         0.6               VDD - 0.1    V     tied to VDD in use
VDD pin inductance            0        1        2            nH    with 0.5 ohm, section 8.3
RFIN pad and ESD capacitance  50       80       150          fF    section 8.4
Join of VSSRF and VSSOUT      0                 2            nH    at the host, section 8.2
============================  =======  =======  ===========  ====  ================================

The corners of the sign-off are listed below. Each corner runs at the fixed trim code below,
one above the code that the trim procedure picks for that corner's process and passives at
27 C without mismatch, so Q1 runs about 3 % above its target.

=========  ===========  ===========  =====  =====  =========
Corner     Transistors  Passives     VDD    Temp   Trim code
=========  ===========  ===========  =====  =====  =========
tt         typical      typical      1.20   27     7
ss_hot     slow         slow         1.14   85     10
ff_cold    fast         fast         1.26   -40    4
ss_cold    slow         slow         1.14   -40    10
ss_fastrc  slow         fast         1.14   85     4
=========  ===========  ===========  =====  =====  =========

The RF testbenches drive RFIN and measure RFOUT through 50 ohm, with the pad model at both RF
pins and the supply and ground pin models of section 8: 1 nH with 0.5 ohm in the VDD pin,
50 pH in each ground pin, the host's join of the two RF grounds at 2 nH, and port 2 referred to
the output side. The noise figure is referred to a
50 ohm source at 290 K at every corner, with a noiseless load. ITEST is tied to VDD.

4. Electrical characteristics
-----------------------------

4.1 Figures at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the worst value of each row at each corner. Every figure is from the extracted
core (grulna_core extracted with its wiring capacitance, with the four lumped inductors) in
``signoff run signoff/grulna.toml`` of 2026-12-24, made by .ci/run on a clean clone at commit 7d02f15, as recorded by ``make record``. The core
has been drawn since with shorter slots in its RF ground plane (grulna design failures, note
5.10); its extraction differs from that run's by 1.4 fF at most, C2 to VSS. The clean-clone
.ci/run of 2026-12-25 at commit ff8deaa, on the present extracted core, ends with the same verdicts; it
moved the figures of this table by 0.03 dB at most and Rollett K by 0.01, and the others not at
the precision printed (S11 at ff_cold -6.89 dB against -6.87 dB), and those of section 4.7 as
little (LP S11 at ff_cold -5.22 dB against -5.19 dB). The limits are the specification's.

=======================================  =======  ======  ======  =======  =======  =========
Parameter                                Limit    tt      ss_hot  ff_cold  ss_cold  ss_fastrc
=======================================  =======  ======  ======  =======  =======  =========
Gain at 4.5 GHz (dB)                     >= 16    18.99   18.24   19.61    18.57    17.56
Gain ripple, 3 to 6 GHz (dB)             <= 3.0   1.73    1.73    1.80     1.65     2.28
Noise figure, worst in band (dB)         <= 4.0   2.03    2.66    1.48     1.78     2.70
S11, worst in band (dB)                  <= -5    -7.64   -8.52   -6.87    -7.89    -8.41
S22, worst in band (dB)                  <= -10   -14.1   -13.3   -14.3    -13.4    -14.7
Least K, 0.1 to 20 GHz                   > 1      4.31    4.30    4.32     4.21     4.91
Least B1, 0.1 to 20 GHz                  > 0      0.040   0.050   0.031    0.051    0.032
Tone gain after power-up (dB)            >= 16    18.88   18.15   19.47    18.47    17.46
Least bias loop phase margin (deg)       >= 45    82      82      58       81       83
Reference after a supply ramp, share     >= 0.7   1.04    0.95    1.15     0.94     1.15
=======================================  =======  ======  ======  =======  =======  =========

The loop testbench breaks each servo at its output, between VB and the stage's base feed
resistor, and the PTAT loop at its amplifier's output, and takes each loop gain by double
injection from 1 Hz to 10 GHz with 1 nH and 0.5 ohm in the VDD pin. The least margin is servo
2's at ff_cold. Servo 1 crosses at 0.49 MHz at ss_hot, 1.10 MHz at tt and 2.28 MHz at ff_cold,
with 65 degrees and 16 dB of gain margin there. With fast HBTs and slow passives at 1.26 V and
-40 C, code 10, its loop gain is highest: 59.0 degrees at 2.46 MHz in the same CI run
(``signoff run signoff/grulna_crossing.toml``, row servo1_margin, the project's own, at least
45 degrees).

4.2 Further figures
~~~~~~~~~~~~~~~~~~~

The table gives the figures taken at one corner, each with its source and run. The stretch
limits gate nothing.

=================================================  ===========  =================  ==============  ===============================
Parameter                                          Limit        Value              Source          Run
=================================================  ===========  =================  ==============  ===============================
Supply power, tt                                   <= 19 mW     9.77 mW            extracted core  signoff run signoff/grulna.toml
Average noise figure, 3 to 6 GHz, tt (stretch)     <= 3.0 dB    1.63 dB            extracted core  signoff run signoff/grulna.toml
IIP3 at 4.5 GHz, two-tone transient, tt (stretch)  >= -18 dBm   -19.0 dBm          extracted core  signoff run signoff/grulna.toml
Q1 with Cex and Le, optimum source impedance                    60.9 + j80.9 ohm   schematic       make q1-device, outside CI
Q1 with Cex and Le, Fmin                                        0.34 dB            schematic       make q1-device, outside CI
Q1 with Cex and Le, noise figure from 50 ohm                    0.67 dB            schematic       make q1-device, outside CI
Model gain difference at 4.5 GHz, worst corner     <= 1 dB      0.17 dB            model           signoff run signoff/grulna.toml
=================================================  ===========  =================  ==============  ===============================

The model row gives the absolute difference of the model's gain from that of the extracted
transistors, at ss_hot (section 4.4). The supply power misses its design target of 9.5 mW by
0.27 mW (grulna design failures, notes 6.4 and 7.5), and IIP3 misses its stretch limit: the first stage's
load rises across the band and Q2 runs at 2.5 mA, both of which raise the signal at the second
stage. The Q1 figures are taken at tt and 4.5 GHz on the kit's model of Q1 as drawn, at
5 mA. The trimmed collector current is given in section 6.

After power-up with a 1 µs supply ramp, each stage current settles to within 1 % of its final
value at the times below (``make settling``, doc/runs/tran_settling.txt, extracted core). The
final value is read at 19.9 µs, where it moves less than 0.001 % over the last 2 µs. Q1's current
is read in Le and Q2's in L2.

==========  ===========  ===========  ==========  ==========
Corner      Q1 settled   Q2 settled   Q1 final    Q2 final
            µs           µs           mA          mA
==========  ===========  ===========  ==========  ==========
tt          2.7          3.2          5.19        2.49
ss_hot      4.0          3.5          6.16        2.96
ff_cold     2.4          2.5          4.04        1.93
ss_cold     3.7          4.2          3.94        1.89
ss_fastrc   3.8          3.3          6.22        2.97
==========  ===========  ===========  ==========  ==========

4.3 Crossings outside the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches were run once outside CI at the crossings of the specification's ranges and at both
ends of the host's settings of section 3.2 (``make crossings``, doc/runs/crossings.txt,
extracted core). Each host setting was run at the five corners, with the others at their
bench values, in both modes. Every row of the specification holds everywhere, and so does every
design target but one: with no VDD pin inductance the ripple at ss_fastrc is 2.55 dB against
the 2.5 dB target (grulna design failures, note 6.5). Two of the project's own LP rows miss at
the ends of the host's settings: S11 at ff_cold with 150 fF at RFIN, -4.89 dB against -5 dB,
and the gain at ss_fastrc with no VDD pin inductance, 11.92 dB against 12 dB. Both stand in
signoff/pending. The table gives the worst full-mode figure of each case.

=============================================  ======  ======  =====  ======  ======  =====
Case                                           Gain    Ripple  NF     S11     S22     K
                                               dB      dB      dB     dB      dB
=============================================  ======  ======  =====  ======  ======  =====
fast HBT, slow passives, 1.26 V, -40 C         20.36   1.33    1.44   -6.89   -13.25  3.81
fast HBT, slow passives, 1.14 V, 85 C          20.02   1.43    2.15   -7.32   -13.20  3.86
fast, 1.14 V, 85 C                             19.34   1.90    2.18   -7.26   -14.31  4.37
slow HBT, fast passives, 1.14 V, -40 C         17.80   2.20    1.82   -7.83   -14.72  4.83
VDD pin 0 nH, five corners                     17.11   2.55    2.88   -7.62   -13.43  4.59
VDD pin 2 nH, five corners                     17.58   2.31    2.70   -6.80   -13.37  4.21
RFIN pad and ESD 50 fF, five corners           17.57   2.38    2.70   -7.07   -13.32  4.16
RFIN pad and ESD 150 fF, five corners          17.53   2.13    2.79   -6.46   -13.40  4.39
join of the RF grounds 0 nH, five corners      17.69   2.19    2.66   -6.56   -13.13  3.07
join of the RF grounds 2 nH, five corners      17.57   2.28    2.70   -6.87   -13.34  4.21
=============================================  ======  ======  =====  ======  ======  =====

At the four crossings of the ranges the bias loops keep at least 55.8 degrees of phase margin
(servo 2 with fast HBTs and slow passives in the cold, where servo 1 has 59.0 degrees), read
from the loop gain as in section 4.1, and the reference reaches 0.95 to 1.17 of its design
value after both supply ramps.

4.4 Model
~~~~~~~~~

The Verilog-A model (model/, compiled with OpenVAF) has one module for the input network and one
for each gain stage, built from ddt elements and white-noise sources. It names the hybrid-π
elements of Q1 and Q2 (rb, re, rπ, Cπ, Cbc, gm, ro and Cce), the series elements Lb, Le, Cin,
Cex, Cc, Cout, Rd1, Rd2, L1 and L2 with their losses, the feedback Rf and Cf, and a shunt to
the RF ground plane at every node. Its noise is the shot noise of each transistor's DC base and collector
currents and the thermal noise of every resistive element.

The parameters are fitted at each corner from block testbenches on the extracted core. The
whole macro runs in the sp testbench's fixture, so every stage is biased by its servo and
loaded by the next stage. Zero-volt sources split the nets at the elements that the model names.
Two AC runs, one from each port, give each series element's impedance, each node's shunt
admittance, and the common-emitter Y parameters of each transistor group, and each is fitted by
least squares from 1 to 9 GHz. The same run gives the transistors' S-parameters and noise,
against which the model is compared. The table gives the comparison at each corner from
``signoff run signoff/grulna.toml`` of 2026-12-24, made by .ci/run on a clean clone at commit 7d02f15.

=======================================  =======  ======  ======  =======  =======  =========
Parameter                                Limit    tt      ss_hot  ff_cold  ss_cold  ss_fastrc
=======================================  =======  ======  ======  =======  =======  =========
Model gain at 4.5 GHz (dB)                        19.09   18.43   19.64    18.74    17.62
Transistor gain at 4.5 GHz (dB)                   18.99   18.26   19.61    18.58    17.57
Gain difference (dB)                     <= 1.0   0.09    0.17    0.03     0.16     0.06
Largest NF difference, 3 to 6 GHz (dB)            0.11    0.17    0.07     0.15     0.18
=======================================  =======  ======  ======  =======  =======  =========

The model's noise figure lies 0.07 to 0.18 dB below the transistors'. The load network of
Ct1, Rt1 and Cbyp1 at VCC1 is fitted as the node's bypass shunt, and the model's stages and
node shunts return to the RF ground plane, which reaches the pins through the macro netlist's
ground routes. The fitted rb is the
small-signal equivalent of the kit's distributed base resistance, and the model carries neither
the kit model's correlated base and collector noise nor the noise of the bias circuit.

A planted fault swaps L1 and L2 at the top level (section 4.5), and it moves the model as it
moves the transistors. ``make model-fault`` records both runs at tt in doc/runs/model_fault.txt.

4.5 Planted faults
~~~~~~~~~~~~~~~~~~

Each sign-off plants the faults below in a copy of the project and requires that the named row
fails.

=======================  =====================================================  ==============  =============
Fault                    Slip                                                   Row failed      Configuration
=======================  =====================================================  ==============  =============
swapped_stage_loads      L1 and L2 swapped at the top level, 3.9 nH on C1 and   s22_max         grulna
                         1.8 nH on C2
startup_resistor_to_vss  supply end of the start-up resistor RSU drawn to VSS   wake_current    grulna
                         in place of its EN switch in the layout
startup_not_gated        supply end of RSU drawn to VDD, past its EN switch,    off_current_27  grulna
                         in the layout
swapped_servo_outputs    VB1 and VB2 routed to the wrong stages in the layout   lvs             grulna_core
=======================  =====================================================  ==============  =============

With the loads swapped, S22 rises to -5.4 dB at every corner, and at tt the gain at 4.5 GHz
moves from 18.99 to 20.12 dB on the transistors. The model follows, from 19.09 to 20.25 dB, and
stays within 0.14 dB of the transistors (doc/runs/model_fault.txt). With the start-up resistor on VSS the
bias core still starts after a supply ramp once the stages are held off until the reference is
up (design review, R19), but after EN rises, with VBP held at VDD while EN was low, it stays
off at ss_cold (Q1 at 0.8 nA) and starts 5.6 µs late from leakage at tt (enable bench,
extracted core, ``signoff sim``; grulna design failures, note 10.2).

4.6 Enable and wake-up
~~~~~~~~~~~~~~~~~~~~~~

EN is a static CMOS input. With EN low the PTAT core, the DAC, the reference sinks, ITEST, both
servos and the start-up are off, the start-up resistor is opened by a series PMOS, and VB1 and
VB2 are pulled low, so both stages carry no current. With EN low through a supply ramp the core
stays off, and EN rising later starts it. The trim code is held by the host and needs no
rewrite after EN rises. The table gives the mode rows of EN at each corner, from the extracted
core in the sign-off run of section 4.1. The off current is taken from a transient 2 to 4 µs
after a 1 µs supply ramp with EN low (off bench), at 27 C and at 85 C at each corner's process.
The wake-up is timed from EN rising 2 µs after the ramp (enable bench): Q1's current is read in
Le between 4.5 GHz tone bursts of 2 mV, and the gain is taken in each burst, one every 200 ns.

========================================  =======  ======  ======  =======  =======  =========
Parameter                                 Limit    tt      ss_hot  ff_cold  ss_cold  ss_fastrc
========================================  =======  ======  ======  =======  =======  =========
Supply current, EN low, 27 C (µA)         <= 1.0   0.074   0.038   0.182    0.038    0.037
Supply current, EN low, 85 C (µA)         <= 5.0   0.532   0.232   1.209    0.232    0.231
EN falling to the off limit (µs)          <= 1.0   0.68    0.50    0.55     0.79     0.38
EN rising to Q1 within 2 % (µs)           <= 5.0   4.03    4.55    4.42     4.74     4.12
EN rising to gain within 0.5 dB (µs)      <= 5.0   4.2     4.6     4.4      5.6      4.0
Peak of Q1's current, share of final (%)  <= 110   100.0   100.0   100.0    100.0    100.0
========================================  =======  ======  ======  =======  =======  =========

Q1's current never rises more than 0.1 % above its final value after EN rises. The wake-up of
the gain misses its row at ss_cold, 5.6 µs against 5 µs, where servo 2's tail trades it
against the loop margin of the specification, and stands in signoff/pending (grulna design
failures, note 8.4); the 2 µs stretch rows are missed (notes 7.2 and 7.6). Ten EN cycles in one run
(``make en-cycles``, doc/runs/en_cycles.txt) were recorded on the schematic of the bias cell
with servo 2's earlier 2.4 µA tail and an 8 µs on time, and every cycle met the wake-up figure
there. That record was not rerun on the extracted core.

.. figure:: wakeup.png
   :width: 100 %

   Q1's current and the tone gain after EN rises at tt, extracted core (``make plots``).

4.7 Low-power mode
~~~~~~~~~~~~~~~~~~

With LP high, 3 of the 8 fingers of the stage-1 reference sink and 2 of the 4 fingers of the
stage-2 sink are turned off at their cascode gates, so Q1 runs at 5/8 and Q2 at 1/2 of their
full currents with the same trim code, and the ITEST copy is turned off. The table gives the
low-power rows at each corner from the same run.

==========================================  =======  ======  ======  =======  =======  =========
Parameter                                   Limit    tt      ss_hot  ff_cold  ss_cold  ss_fastrc
==========================================  =======  ======  ======  =======  =======  =========
Supply power (mW)                           <= 7.0   5.80    6.55    4.75     4.18     6.65
Gain at 4.5 GHz (dB)                        >= 12    13.50   12.95   14.00    13.07    12.31
Gain ripple, 3 to 6 GHz (dB)                <= 3.5   1.44    1.42    1.50     1.39     1.90
Noise figure, worst in band (dB)            <= 5.0   2.46    3.13    1.82     2.19     3.22
S11, worst in band (dB)                     <= -5    -5.75   -6.34   -5.19    -5.99    -6.20
S22, worst in band (dB)                     <= -10   -14.0   -12.7   -15.4    -12.7    -15.6
Least K, 0.1 to 20 GHz                      > 1      7.06    6.92    7.17     6.87     8.04
Least B1, 0.1 to 20 GHz                     > 0      0.054   0.067   0.041    0.068    0.042
Least bias loop phase margin (deg)          >= 45    81      81      72       81       82
Q1 current after full-mode trim, worst (%)  <= 4.0   3.27    3.62    3.45     -        -
Model gain against transistors (dB)         <= 1.0   0.12    0.20    0.05     0.20     0.07
==========================================  =======  ======  ======  =======  =======  =========

The supply power in LP is 5.80 mW at tt (4.84 mA), against 6.0 mW (row lp_power_tt). The
worst LP error of Q1's current from 5/8 of its target after the full-mode trim is 3.62 % over
the 180 mismatch samples of the trim row, with the ITEST copy and the full-mode sink fingers
sized for servo 1's offset (grulna design failures, note 10.1). In LP the servo's offset is a
larger share of the smaller sense drop, so the LP error spreads more than the full-mode one. S11
at ff_cold meets its row at the corner's code 4 with 0.19 dB to spare, and at code 3, the code
that the trim procedure picks there, with 0.09 dB (-5.09 dB, one ``signoff sim`` run of the sp
testbench on the extracted core at the sign-off commit), because Q1's current there is the
lowest of the corners. The model bench fits its
elements in LP too, and its gain lies within 0.20 dB of the transistors in both modes.

5. Typical curves
-----------------

The S-parameters and the noise figure below are from the extracted core in
``signoff run signoff/grulna.toml``, at the five corners of section 3.2 (``make plots``).

.. figure:: s_parameters.png
   :width: 100 %

   S21, S11 and S22 from 1 to 10 GHz, extracted core. The band is shaded, and the
   specification's limits are drawn in green.

.. figure:: noise_figure.png
   :width: 100 %

   Noise figure from 3 to 6 GHz, extracted core, 50 ohm source at 290 K.

.. figure:: model_vs_transistors.png
   :width: 100 %

   Gain and noise figure of the model against the extracted transistors.

.. figure:: grulna_core.png
   :width: 70 %

   Layout of the drawn core, grulna_core.

6. Trim flow
------------

6.1 Tester connections
~~~~~~~~~~~~~~~~~~~~~~

The trim DAC sets the reference current to IM = (0.79 + 0.03 · code) · IPTAT, so code 7 gives
the nominal 50 µA and codes 0 to 15 correct a part whose code-7 reading lies between 0.806 and
1.266 of nominal. The tester makes the connections below at 27 C, with RFIN and RFOUT
terminated in 50 ohm.

=========  ===========================================================================
Pin        Connection at test
=========  ===========================================================================
VDD        supply, 1.14 to 1.26 V
VSS        ground
VSSRF      ground
VSSOUT     ground
TRIM3..0   driven to 0 or VDD by the tester, code 0 to 15
ITEST      current meter held between 0.6 V and VDD - 0.1 V, reading the current into
           the pin
=========  ===========================================================================

ITEST carries a copy of the reference current 1.3 % above 1:1, and the three sink fingers that
LP turns off are 2.2 % wider than the five it keeps, since servo 1's offset on the drawn core
sets Q1's collector current 0.3 to 1 % above 100 times the reference in full mode and more in
LP (grulna design failures, note 10.1). After a full-mode trim Q1's current is then close to its
target in both modes.
A test of the pytest suite (``make test``) holds Q1's current within 0.5 % of 100 times ITEST
with the pin at 0.6 V and at VDD - 0.1 V (schematic, tt, without mismatch). The trim procedure
in simulation holds ITEST at 0.6 V. After test the host chip must keep the chosen code on TRIM3
to TRIM0 and tie ITEST to VDD.

6.2 Procedure
~~~~~~~~~~~~~

The procedure (package grulna, module trim) talks to the tester through two calls, one that
writes the code and one that reads ITEST, and takes the steps below.

1. Code 7 is written and ITEST is read.
2. The code is computed as round((50 µA / I7 - 0.79) / 0.03), limited to 0 to 15.
3. The computed code and the codes either side of it are written and read.
4. The code whose reading lies closest to 50 µA is kept and written.

The procedure refuses the part with the error below, before the final code is written, in each
of these cases.

==============  ===============================================================
Error           Case
==============  ===============================================================
ReadingError    a reading is missing, is no number, is NaN or infinite, or is
                not positive
RangeError      the code-7 reading lies outside 0.806 to 1.266 of nominal
OrderError      the readings do not rise with the code over every code read
ToleranceError  the kept reading lies more than 2 % from nominal
==============  ===============================================================

6.3 Spread before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off runs the procedure on the extracted core at 27 C on 20 fixed-seed mismatch samples
at each of 1.14, 1.20 and 1.26 V, at the process and passives of tt, ss_hot and ff_cold. Each
sample is one ngspice session, and only the TRIM sources change during the search, so that the
sample's mismatch stays fixed. Each code is solved once, by gmin stepping from zero, and its ITEST
reading and Q1 current are kept, so the current before trim and after trim come from the
search's own ops. An op that fails is taken again with finer gmin steps, then from the state
that a supply ramp settles to, from a deck loaded again with the same seed and so the same
mismatch (grulna design failures, notes 10.3 and 10.4). The table gives the error of Q1's
collector current from its 5.0 mA target in the ``signoff run signoff/grulna.toml`` of section
4.1, where one sample at ff_cold needed the retry with finer steps and the ramp. Servo 1's
input pair of two 3/10 µm fingers, narrowed for its phase margin (section 4.1), adds an offset
of about 0.7 mV sigma by the kit's mismatch parameters (a hand figure) against the 157 mV sense
drop at tt, which widens the trimmed spread.

==========================================  ==========================  ========
Figure                                      Value                       Limit
==========================================  ==========================  ========
Before trim, all samples                    -13.8 % to +24.7 %          no limit
After trim, worst at tt                     2.29 % (1.14 V, sample 2)   4.0 %
After trim, worst at ss_hot                 2.64 % (1.20 V, sample 14)  4.0 %
After trim, worst at ff_cold                3.04 % (1.26 V, sample 1)   4.0 %
==========================================  ==========================  ========

A longer fixed-seed mismatch run of the same procedure was made outside CI on the first drawn
core, before the stages were redrawn on the RF ground plane (``make trim-mc``,
doc/runs/trim_mc.txt), on 200 samples (seeds 1 to 200) at each of the nine conditions above,
extracted core. No sample was refused. One sample, ff_cold at 1.20 V with seed 138, failed in
ngspice at its first operating point and has no figure. That run predates the restart from a
supply ramp, with which the sample trims from +11.28 % to 1.24 % on the same core
(``make trim-seeds``, doc/runs/trim_seeds.txt, seeds 1 to 145 at ff_cold and 1.20 V, all
trimmed). Neither run was repeated on the redrawn core. The table gives Q1's error in percent
before trim (signed) and after trim (magnitude) at each corner, over its three supplies.

==========  =======  ============  ===========  ============  ===========  ==========  ===========
Corner      Trimmed  Before worst  Before mean  Before sigma  After worst  After mean  After sigma
==========  =======  ============  ===========  ============  ===========  ==========  ===========
tt          600      +11.93        +1.54 to      3.82 to      2.99         0.87 to     0.57 to
                                   +1.74         3.83                      0.91        0.63
ss_hot      600      -19.15        -7.68 to      3.48 to      2.58         0.89 to     0.61
                                   -7.84         3.50                      0.90
ff_cold     599      +24.61        +13.09 to     4.22 to      3.27         0.99 to     0.71 to
                                   +13.33        4.24                      1.02        0.74
all         1799     +24.61        +2.35         9.40         3.27         0.93        0.65
==========  =======  ============  ===========  ============  ===========  ==========  ===========

6.4 Channel repeatability
~~~~~~~~~~~~~~~~~~~~~~~~~

The spread of gain and phase between channels after trim is measured by the repeat testbench
(benches/repeat.py) on the extracted core at tt. On each mismatch sample it runs the procedure
of section 6.2 in the trim session of section 6.3, then loads the sp and noise testbenches of
section 3 into the same ngspice session at the chosen code, with the 50 ohm ports or the
noiseless 50 ohm source and load, 1 nH and 0.5 ohm in the VDD pin, the pads, the 2 nH ground
join and ITEST tied to VDD. Each load draws the sample again from the header's seed, so the
testbench compares every HBT's drawn emitter area with that of the trim session and refuses a
deck in which any differs. The nominal macro, without mismatch and at code 7, is measured in
the same run, and each sample's deviation is taken from it. The operating points are exact
ops, which read the nominal gain 0.016 dB above the sp testbench's 20 µs transient.

The project's own rows hold each sample's deviation from the nominal macro after trim on 10
fixed-seed samples (seeds 1 to 10), in signoff/grulna_repeat.limits.toml. Each limit is the
mean plus three sigma of the 200-sample run below, rounded up, and bounds the range that the
receiver's channel calibration must cover. The results are from
the repeat bench in the sign-off run of section 4.1.

============  ==========================  ==============  ==================
Row           Figure                      Limit           10 samples
============  ==========================  ==============  ==================
repeat_gain   gain at 4.5 GHz (dB)        -0.75 to +0.75  -0.54 to +0.15
repeat_phase  S21 phase at 4.5 GHz (deg)  -4.0 to +4.0    -0.20 to +2.16
============  ==========================  ==============  ==================

A run of 200 fixed-seed samples outside CI on the core before the power-up hold and the
resized ITEST copy, not rerun since (``make repeat-mc``, doc/runs/repeat_mc.txt), gives
the spread below at code 7 and after trim. The nominal macro reads 19.055 dB, -105.60 degrees
and a worst noise figure of 1.975 dB. Trim takes the gain sigma from 0.26 to 0.19 dB, because it
sets both stage currents. A straight-line fit of each sample's change against its code step
over the record gives about 0.23 dB of gain and -0.33 degrees of phase a step, so the phase
spread comes mostly from mismatch that the bias trim does not see, and its sigma stays near
1.2 degrees. The noise figure is unchanged. The trimmed channels lie 0.16 dB below the nominal
macro on average, because the nominal macro at code 7 carries 5.154 mA in Q1, 3.1 % above the
target, and the procedure would choose code 6 for it (-0.06 %, one scratch run of the trim
session on the nominal models, not kept).

=================================  ==========  ==========  ==========  ==========
Figure over 200 samples            Mean        Sigma       Least       Most
=================================  ==========  ==========  ==========  ==========
Gain at code 7 (dB)                19.039      0.259       18.412      19.755
Gain after trim (dB)               18.898      0.186       18.485      19.397
S21 phase at code 7 (deg)          -105.45     1.233       -108.44     -101.32
S21 phase after trim (deg)         -105.25     1.187       -108.02     -102.02
Noise figure at code 7 (dB)        1.977       0.030       1.911       2.056
Noise figure after trim (dB)       1.986       0.028       1.914       2.056
=================================  ==========  ==========  ==========  ==========

7. Area
-------

The drawn core grulna_core is 602.7 µm by 411.0 µm, or 0.248 mm² (247 722 µm², the area
reported by ``signoff run signoff/grulna_core.toml``, whose row core_area holds it to at most
250 000 µm²). That run found zero DRC errors in the kit's KLayout deck and an LVS match against
the core's netlist. The deck reports no TM2.bR (SG13G2 Layout Rules, section 5.25: 5 µm of
space beside a TopMetal2 line wider than 5 µm over a run of more than 50 µm) between the bands
of the RF ground plane, so ``make test`` counts such spaces on the drawn core and finds none:
the plane's 3 µm slots are 45 µm long, with 20 µm bridges between them. The bias cell holds the PTAT array and its dummy ring, the DAC's
common-centroid array, both interleaved Rs/Rref rows with their Kelvin lines, the two loop-filter
capacitors and six rows of MOS devices, the last of them with the EN and LP switches. The four inductors are outside
this area, and their area depends on how the host chip builds them.

8. Application notes
--------------------

8.1 Inductors
~~~~~~~~~~~~~

The kit has no inductor model, so each inductor is a lumped model (ind_q10), L in series with a
DC resistance of 1 ohm per nH and shunted by a loss resistor that sets Q = 10 at 5 GHz. The
figures of this datasheet hold for inductors that match the models below.

======  ============  ========  ===============  ==================
Name    Between       L (nH)    Q at 5 GHz       DC resistance
======  ============  ========  ===============  ==================
Lb      RFIN, IN1     1.72      10               1.72 ohm
Le      E1, VSSRF     0.333     10               0.333 ohm
L1      C1, VCC1      1.8       10               1.8 ohm
L2      C2, VCC2      3.9       10               3.9 ohm
======  ============  ========  ===============  ==================

Le is sized net of the 50 pH ground pin model and of about 2 pH for the drawn emitter plate
from Q1 to E1, a hand estimate that extraction does not give. Le must be resized for any other
ground inductance.

8.2 Ground pins
~~~~~~~~~~~~~~~

The three ground pins land on the core's one ground net. VSSRF takes Le's return beside RFIN,
VSSOUT sits under Q2 beside RFOUT, and VSS at the far corner carries the bias and DAC ground.
The RF ground plane joins the two RF landings inside the core, so the host's own join between
the grounds of RFIN and RFOUT is not in the signal loop. The macro netlist carries each pin's
counted route to the plane (section 8.5): VSSRF through the plane between the two sides,
0.09 ohm and 180 pH, VSSOUT through 0.03 ohm and 5 pH, and VSS through the Metal4 trunk, 7.0
ohm and 0.37 nH. The testbenches put 50 pH in each ground pin and a join of 2 nH between the
host's input and output grounds, with port 2 referred to the output side. Every row holds with
that join between zero and 2 nH, the largest value run (section 4.3). A shared ground pin still
puts its inductance in series with Le, so VSSRF must stay with the ground of the RFIN source.

8.3 Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~

The stage loads close on chip. L1 lands on Ct1 and Rt1, whose feed VF1 is held at RF ground by
Cbyp1 (about 7.4 pF), and L2 lands on its rail, bypassed by Cbyp2 (about 5.4 pF), so little RF
current reaches the sense resistors and VDD. The core carries its own decoupling, two cap_rfcmim
capacitors of about 7.4 pF damped by about 8 ohm to the RF ground plane (grulna design review,
section 1, case R8). The testbenches feed VDD through 1 nH in series with 0.5 ohm, and the macro
netlist adds the counted route from the pin to the first bank, 0.22 ohm and 57 pH. Every row
holds with 0, 1 and 2 nH in the VDD pin at the five corners (section 4.3).

8.4 Pads
~~~~~~~~

The pads and their ESD protection belong to the host chip. The kit's bond pad model is empty,
so the testbenches take each RF pad as 80 fF to ground in series with 20 ohm of substrate
resistance, for a 60 µm pad over substrate. Every row holds with 50 to 150 fF at RFIN (section
4.3), which covers a dual-diode ESD of order 100 fF beside a small pad.

8.5 Routes
~~~~~~~~~~

The extraction of grulna_core holds capacitance only, so every net of the extracted core is one
node and no bench sees the resistance of a route. The routes that carry a stage current, a
supply current or an RF return are counted here by hand from the rectangles of the layout
scripts in layout/, and the via counts are taken from the core's GDS (make layout). The macro
netlist carries the routes of the ground and supply pins in series with each pin, as section
8.2 gives. The feed routes inside the core, from each bank to its stage, lie on nets that
extraction makes one node, so no bench carries them. They carry the stage currents as DC, while
the RF currents close at Ct1, Cbyp1 and Cbyp2, and their drop is counted against the stages'
headroom in the table of section 8.5.1. signoff's resistance extraction can't stand in for this count (signoff/pending,
row route_resistance).

8.5.1 Supply feeds
''''''''''''''''''

VDD enters on TopMetal1 at the left edge of the core and runs on a 10 µm TopMetal1 trunk across
the bias cell, centred 26.5 µm above its bottom edge. A short TopMetal1 tab joins the trunk to the
middle of each bank's VDD comb, which is the bank's star point, and the trunk ends on the
TopMetal1 plates of the VDD decoupling. VCC1 and VCC2 leave the
middle of each bank's VCC comb on TopMetal1, run below the bias cell and drop onto the top end of
each stage's rail. Each bank keeps its own Kelvin sense line from the end of its VCC comb to
its follower gate. Each star point also feeds the bias cell's channel 0 on Metal2: the
DAC takes VDD from channel 0 beside the bank-2 star point, on a Metal2-4 line up to its VDD
strip, and the bias cell's Metal2 riser takes VDD from channel 0 beside the bank-1 star point up
to the MOS rows. Both carry only the rest of the bias current.

Each route is counted at a design current at or above the measured one. The count was first
made at ss_fastrc, the 85 C corner with the highest currents, on the core with Q2 at 3.0 mA,
where the extracted core drew 10.20 mA from VDD and Q1's emitter and L2 carried 6.12 mA and
3.56 mA. With Q2 at 2.5 mA the currents are lower (section 4.2), and the count keeps 10.5 mA at the VDD pin, 6.5 mA in the Rs1 bank and VCC1, 4.5 mA in
the Rs2 bank and VCC2, and 0.6 mA for the rest of the bias and the DAC, against a measured
remainder of 0.52 mA. A route that shares its current with a parallel path is counted as if it
carried all of it.

The sheet resistance is the kit's maximum at 27 C raised to 85 C by its temperature coefficient
(SG13G2 Process Specification, section 2.13): 21 mohm/sq and 3700 ppm/K for TopMetal1,
103 mohm/sq and 3500 ppm/K for Metal2 to Metal5, 135 mohm/sq and 3400 ppm/K for Metal1. A via
array counts the kit's maximum resistance of one via (section 2.14, 20 ohm for Via2 to Via4 and
4 ohm for TopVia1), raised by 3500 ppm/K because the kit gives no coefficient for vias, and
divided by the number of vias. The inductance is the partial self-inductance of a straight bar,
L = 0.2 l (ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)) nH with l, w and t in mm, t being 2 µm
for TopMetal1 and 0.5 µm for the thinner metals. No route has its return close beneath it, so
these are upper estimates. The electromigration limits are those of the kit's process
specification (section 2.15, Maximum Current Densities), set for 11 years at 105 C and so
conservative at 85 C. The kit's layout rules (SG13G2 Layout Rules) give no such limits.

The table below gives every route of the supply feeds, with coordinates in µm in the core's
frame. Routes V, C and D are drawn for the feeds, routes S are the stages' own rails and the
links of the stage-1 load network, and routes V6, V7 and B carry only the rest of the bias
current, to the DAC and to the bias cell's MOS rows.
Metal2-4 is Metal2 to Metal4 in parallel with via arrays along its length. Rt1 itself, about
40 ohm, lies between S4 and S5 and drops about 0.26 V by design, and is not counted as a route.

=====  ====  ========================  ========================  =========  ======  ========  =======  ============  ====  ===  ====  =============  =====
Route  Net   From                      To                        Layer      Length  Width     Squares  Sheet         R     L    I     Density        Limit
                                                                            µm      µm, vias           mohm/sq, ohm  mohm  pH   mA    mA/µm, mA/via
=====  ====  ========================  ========================  =========  ======  ========  =======  ============  ====  ===  ====  =============  =====
V1     VDD   VDD pin (-16, 221.5)      bank-1 star (72, 221.5)   TopMetal1  88.0    10        8.80     25.5          224   57   10.5  1.05           15
V2     VDD   trunk (72, 216.5)         bank-1 comb (72, 210.8)   TopMetal1  5.7     10        0.57     25.5          15    1    7.1   0.71           15
V3     VDD   bank-1 star (72, 221.5)   bank-2 star (347, 221.5)  TopMetal1  274.8   10        27.48    25.5          701   238  5.1   0.51           15
V4     VDD   trunk (347, 216.5)        bank-2 comb (347, 214.2)  TopMetal1  2.3     10        0.23     25.5          6     1    5.1   0.51           15
V5     VDD   bank-2 star (347, 221.5)  decoupling (500, 221.5)   TopMetal1  153.2   10        15.32    25.5          391   115  0.6   0.06           15
V6     VDD   bank-2 comb (347, 213.3)  channel 0 (347, 219.1)    Metal2     5.7     2         2.85     123.9         353   2    0.6   0.30           2
V7a    VDD   channel-0 tap                                       Via1               24 vias            24.1          1004       0.6   0.025          0.4
V7b    VDD   channel 0 (347, 219.1)    DAC line (335.3, 219.1)   Metal1     11.5    3         3.84     161.6         621   5    0.6   0.20           1
V7c    VDD   DAC line tap                                        Via1               24 vias            24.1          1004       0.6   0.025          0.4
V7d    VDD   DAC line (335.3, 219.1)   DAC pad (335.3, 329.4)    Metal2-4   110.4   2         55.20    41.3          2280  110  0.6   0.30           2
V7e    VDD   DAC pad (335.3, 329.4)    DAC strip (338.5, 329.4)  Metal3     3.2     2.4       1.33     123.9         165   1    0.6   0.25           2
B1     VDD   bank-1 star (72, 209.9)   channel 0 (72, 219.1)     Metal2     9.2     2         4.60     123.9         570   3    0.6   0.30           2
B2a    VDD   channel-0 tap                                       Via1               24 vias            24.1          1004       0.6   0.025          0.4
B2b    VDD   channel 0 (72, 219.1)     riser (43.7, 219.1)       Metal1     28.3    3         9.43     161.6         1524  19   0.6   0.20           1
B2c    VDD   riser tap                                           Via1               72 vias            24.1          335        0.6   0.008          0.4
B3     VDD   riser (43.7, 219.1)       channel 5 (43.7, 341.3)   Metal2     122.2   6         20.37    123.9         2524  101  0.6   0.10           2
C1     VCC1  bank-1 comb (72, 195.7)   bar (72, 192)             TopMetal1  3.7     20        0.19     25.5          5     1    6.5   0.33           15
C2     VCC1  bar (72, 184)             drop (217.5, 184)         TopMetal1  145.5   16        9.09     25.5          232   97   6.5   0.41           15
C3     VCC1  drop (217.5, 184)         stack (217.5, 156)        TopMetal1  28.0    5         5.60     25.5          143   15   6.5   1.30           15
C4a    VCC1  drop stack                                          TopVia1            110 vias           4.8           44         6.5   0.059          1.4
C4b    VCC1  drop stack                                          Via4               312 vias           24.1          77         6.5   0.021          0.4
C4c    VCC1  drop stack                                          Via3               312 vias           24.1          77         6.5   0.021          0.4
C5     VCC1  drop stack (217.5, 146)   rail top (217.5, 142)     Metal3     4.0     5         0.80     123.9         99    1    6.5   1.30           2
D1     VCC2  bank-2 comb (347, 195.7)  bar (352, 192)            TopMetal1  3.7     20        0.19     25.5          5     1    4.5   0.23           15
D2     VCC2  bar (352, 184)            stack (474.6, 184)        TopMetal1  122.6   16        7.66     25.5          195   78   4.5   0.28           15
D3     VCC2  TopVia1 stack                                       TopVia1            288 vias           4.8           17         4.5   0.016          1.4
D4     VCC2  stack (474.6, 184)        island (474.6, 174)       Metal5     10.0    15        0.67     123.9         83    3    4.5   0.30           2
D5a    VCC2  island stack                                        Via4               174 vias           24.1          138        4.5   0.026          0.4
D5b    VCC2  island stack                                        Via3               174 vias           24.1          138        4.5   0.026          0.4
D6     VCC2  island (474.6, 174)       rail top (474.6, 163.5)   Metal3     10.5    5         2.10     123.9         260   4    4.5   0.90           2
S1     VF1   rail top (217.3, 145)     Cbyp1 bar (217.3, 101)    Metal2-4   43.7    4.5       9.71     41.3          401   29   6.5   0.48           2
S2     VF1   rail (215.1, 101)         Cbyp1 plate (228.7, 101)  Metal5     13.6    10        1.36     123.9         169   4    6.5   0.65           2
S3     VF1   Cbyp1 plate (229, 101)    Rt1 link (290, 70)        Metal5     70.0    71        0.99     123.9         123   20   6.5   0.09           2
S4     VF1   Rt1 link (290, 70)        Rt1 top (290, 24)         Metal2-4   46.0    10        4.60     41.3          190   30   6.5   0.22           2
S5     VCC1  Rt1 bottom (280, 13)      Ct1 plate (252, 9)        Metal2     28.0    8         3.50     123.9         434   19   6.5   0.81           2
S6     VCC1  link stack                                          Via2-4             288 vias           24.1          251        6.5   0.023          0.4
S7     VCC1  Ct1 plate (252, 9)        VCC1 pin (239.5, 4)       Metal5     22.0    10        2.20     123.9         273   7    6.5   0.65           2
S8     VCC1  pin stack                                           Via3-4             300 vias           24.1          161        6.5   0.022          0.4
S9     VCC2  rail top (474.6, 165)     VCC2 pin (474.6, 0)       Metal2-4   165.0   5         33.00    41.3          1363  103  4.5   0.30           2
=====  ====  ========================  ========================  =========  ======  ========  =======  ============  ====  ===  ====  =============  =====

The drop of each feed is the sum of its routes, as the table below gives. Every feed drops at
most 20 mV at 85 C, and the highest current density is 1.3 mA/µm on the 5 µm Metal3 of the
VCC1 drop, against a limit of 2 mA/µm.

===========================================  ===============================  =============
Feed                                         Routes                           Drop at 85 C
                                                                              mV
===========================================  ===============================  =============
VDD pin to the bank-1 star point             V1, V2                           2.5
VDD pin to the bank-2 star point             V1, V3, V4                       6.0
VDD pin to the decoupling                    V1, V3, V5                       6.2
VDD pin to the DAC's VDD strip               V1, V3, V6, V7                   9.2
VDD pin to the bias rows' top channel        V1, V2, B1 to B3                 6.0
VCC1 bank terminal to the VCC1 port          C1 to C5, S1 to S8               17.4
VCC2 bank terminal to the VCC2 port          D1 to D6, S9                     9.9
===========================================  ===============================  =============

The bias cell's channel-0 Metal1 track also joins the two star points, in parallel with route
V3, at about 20 times its resistance, and is left out of the count.

8.5.2 RF ground routes
''''''''''''''''''''''

The RF ground plane is TopMetal2 (14.5 mohm/sq at most at 27 C and 3800 ppm/K, so 17.7 mohm/sq
at 85 C, and 16 mA/µm, SG13G2 Process Specification, sections 2.13 and 2.15), cut into bands by
slots that run along the current. Each RF return is counted from the ground plate of its
element to the nearest landing of its own pin, and its inductance is that of a bar of the
plane's width between them, an upper estimate. The table gives each return and the plane
between the two sides. The plane's squares are counted along the current, where the slots take
nothing from the width.

=====  ========================================  ======  ==========  ========  =======  ====  ===  =====  ======  ==========
Route  From and to                               Layer   Length      Width     Squares  R     L    I      Target  Note
                                                         µm          µm                 mohm  pH   mA
=====  ========================================  ======  ==========  ========  =======  ====  ===  =====  ======  ==========
G1     Q2's emitters to the VSSOUT landing       Metal3  8           51        0.16     30    5    3.0    met     with stacks
G2     VSSRF landing to the plane under Q2       TM2     44 and 357  28, 100   5.1      91    180  0.8    -       between the sides
G3     Ct1 to the VSSRF landing                  TM2     163 and 44  140, 28   2.7      48    68   -      missed  in L1's loop
G4     Cbyp1 to the VSSRF landing                TM2     229         140       2.6      46    75   -      missed  behind Rt1
G5     Cbyp2 to the VSSOUT landing               TM2     125         27 to 60  3.8      67    50   -      missed  in L2's loop
G6     decoupling return to the VSSOUT landing   TM2     54 and 100  28, 140   2.6      46    46   -      missed  behind 8 ohm
G7     VSS pin to the plane                      Metal4  437         6 to 10   56       7040  370  0.6    -       bias ground
=====  ========================================  ======  ==========  ========  =======  ====  ===  =====  ======  ==========

G7 was scaled from its count on the 400 µm core to the 411 µm core by the trunk's length; the
other routes were counted before the bias devices were resized on 2026-12-23, which grew the
bias cell's rows by 2.5 µm, and were not counted again (signoff/pending, route_recount).
Every RF return meets the 0.3 ohm of the design budget. Only Q2's return meets the 30 pH.
The others cross 46 to 75 pH of the plane, because Ct1, Cbyp1 and Cbyp2 sit beside their
inductors' landings and not on the ground landings, and none of them is in the input loop:
G3 lies in series with L1 (1.8 nH) and G5 with L2 (3.9 nH). The macro netlist takes the
plane as one node at the output side and carries G2 between VSSRF and that node, which puts
all 180 pH in the paths of Ct1 and Cbyp1 to VSSRF and so overstates G3 and G4. It leaves out
G5 and G6, which stay in series with L2 and with the decoupling's damping resistor.

9. Views
--------

The views that a host chip integrates are built from the project's sources and are not
committed. The table lists them with the command that makes each one.

=====================  ==============================  ==========================================
View                   Command                         Content
=====================  ==============================  ==========================================
GDS of grulna_core     make layout                     build/layout/grulna_core.gds
LEF abstract           make lef (part of make views)   build/views/grulna_core.lef, written by
                                                       Magic from the GDS, pins on their metal,
                                                       the rest as obstructions
Touchstone files       make views                      build/views/grulna_CORNER_MODE.s2p, the sp
                                                       bench of the last sign-off run at each
                                                       corner, MODE full or lp
xschem symbol          committed                       xschem/grulna.sym, every pin in the order
                                                       of the macro netlist
Verilog-A model        committed                       model/, fitted per corner and mode by the
                                                       model bench
=====================  ==============================  ==========================================

The core sign-off judges the LEF abstract (lef check: size, each pin on its own net's metal,
every metal under a pin or an obstruction). The Touchstone files hold the macro with the pins,
pads and host join of the sp testbench of section 3.2, not the bare core.

10. grulna_diff
---------------

grulna_diff is the differential variant of grulna that drives the host chip's on-chip
digitizer directly. Its input stage, bias, trim DAC, decoupling, RF ground plan and modes are
grulna's, and stage 2D, an active balun, takes the place of stage 2. The figures of this
section come from its schematic with wire loads estimated from grulna_core's extraction,
since its core is not drawn yet.

10.1 Pins
'''''''''

grulna_diff has grulna's pins (section 2) with two outputs in place of RFOUT.

=========  ==============  ===================================================================
Pin        Direction       Description
=========  ==============  ===================================================================
OUTP       output          non-inverting output, AC-coupled by 2 pF on the core
OUTN       output          inverting output, AC-coupled by 2 pF on the core
VSSOUT     ground          RF ground beside the outputs, the digitizer's return
=========  ==============  ===================================================================

10.2 Digitizer load
'''''''''''''''''''

Each output drives one side of the digitizer's input, taken as the elements below. The
digitizer biases its own input through the 5 kohm resistors, so the outputs' DC level is the
digitizer's. Every row that depends on the load holds with 150 fF and with 350 fF a side.

=============================  =============  ===============================================
Element                        Value          Note
=============================  =============  ===============================================
wiring                         50 fF          from the output to the return
track switch                   50 ohm         in series with the sampling capacitor
sampling capacitor             100 to 300 fF  150 to 350 fF a side with the wiring
bias resistor                  5 kohm         to the digitizer's 0.6 V common mode
full scale                     0.4 V          peak-to-peak, differential
=============================  =============  ===============================================

10.3 Figures at every corner
''''''''''''''''''''''''''''

The table gives the worst figure over both loads at each corner, from the clean-clone run of .ci/run of 2026-12-24 at commit 7d02f15 (signoff run signoff/grulna_diff.toml, schematic), and
Q1's peak after a supply ramp from ``signoff sim signoff/grulna_diff.toml tran`` after the tran
testbench's breakpoint fix, since that run's tran testbench stopped at ss_cold with the 1 ms
ramp (grulna design failures, note 11.3). Gain is the
differential voltage across the load over the available source voltage, and balance is taken
between the two outputs against VSSOUT.

==========================================  =======  ======  ======  =======  =======  =========
Row                                         Limit    tt      ss_hot  ff_cold  ss_cold  ss_fastrc
==========================================  =======  ======  ======  =======  =======  =========
Differential gain at 4.5 GHz (dB)           >= 20    24.2    23.0    25.3     23.3     23.1
Gain ripple, 3 to 6 GHz (dB)                <= 3     1.91    1.92    2.17     1.93     1.94
Noise figure, worst in band (dB)            <= 4.0   2.24    3.02    1.59     2.04     3.03
S11, worst in band (dB)                     <= -5    -7.38   -6.80   -6.58    -7.11    -7.69
Amplitude imbalance (dB)                    <= 1.0   0.05    0.06    0.04     0.06     0.05
Phase imbalance from 180 degrees (deg)      <= 6     1.98    2.03    2.01     1.99     2.40
Output 1 dB compression (V pp, diff.)       >= 0.2   0.34    0.40    0.27     0.26     0.41
Least K, mixed-mode, 0.1 to 20 GHz          > 1      3.95    4.10    3.84     4.09     4.21
Least B1, mixed-mode, 0.1 to 20 GHz         > 0      0.011   0.014   0.008    0.014    0.008
Least bias loop phase margin (deg)          >= 45    81      81      75       81       83
Q1 peak after a supply ramp (%)             <= 110   100     100     100      100      100
Q1 peak after EN rises (%)                  <= 110   100     100     100      100      100
Off current, EN low, 27 C (µA)              <= 1     0.07    0.03    0.17     0.03     0.03
==========================================  =======  ======  ======  =======  =======  =========

At tt the supply power is 10.2 mW and IM3 with two tones of 0.1 V peak-to-peak each at the
output is -41.1 dBc with 350 fF and -46.0 dBc with 150 fF, against -40 dBc. Over ten
fixed-seed mismatch samples at tt the phase error stays within 2.88 degrees and the amplitude
error within 0.08 dB. All 180 trim samples trim to within 2.78 %, and Q1 peaks at 100.3 % of
final after a supply ramp.

The curves below are from the same run.

.. image:: grulna_diff_balance.png
