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
resonance into the band. Its collector load is Rd1 in parallel with L1, resonant above the band,
so that the load stays close to resistive in and below the band. The second stage is a
common-emitter stage (three npn13G2, Nx = 6, at 3.0 mA) with resistive shunt feedback through a
MIM capacitor and a damped choke L2. It sets the 50 ohm output and flattens the gain.

A ΔVBE PTAT core biases both stages, so gm and the input match hold from -40 to 85 C. Each stage
current is set by a collector-current servo that compares the drop across a small sense resistor
in the stage's supply feed (Rs1, Rs2) with the drop of a PTAT sink current across a replica
resistor built from the same units (Rref1, Rref2). Rref1 is 100 times Rs1 and Rref2 120 times
Rs2. A 4-bit DAC trims the reference current in steps of 3 %. The four inductors are lumped
models outside the drawn core, grulna_core.

The signal path runs left to right in the block diagram below. The dotted frame is the edge of
grulna_core.

.. code-block:: text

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
                            └┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┈┘

The two gain stages are drawn below from their xschem schematics.

.. figure:: grulna_stage1.png
   :width: 90 %

   Stage 1, grulna_stage1.

.. figure:: grulna_stage2.png
   :width: 90 %

   Stage 2, grulna_stage2.

The drawn core contains both stages (bottom), the bias with its Rs/Rref rows and PTAT array
(middle), the trim DAC and the damped VDD decoupling (right and top).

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
VSS        ground          ground of stage 2, the bias and the substrate
VSSRF      ground          return of Le alone, kept with the ground of RFIN
TRIM3      input           trim code, most significant bit, CMOS levels to VDD, static after test
TRIM2      input           trim code bit 2
TRIM1      input           trim code bit 1
TRIM0      input           trim code, least significant bit
ITEST      analog output   current sink carrying a 1:1 copy of the reference current, tied to
                           VDD in use
=========  ==============  ===================================================================

The drawn core grulna_core has the ports below, labelled on metal at its edge. Its inductor
nodes are ports, so that the inductors can stay outside the cell. VDD, VSS, RFOUT, TRIM3 to
TRIM0 and ITEST are as on the macro.

=========  ==============  ===================================================================
Port       Direction       Description
=========  ==============  ===================================================================
IN1        input           stage-1 input behind Lb, DC-blocked by Cin
E1         analog          emitters of Q1, to Le
C1         analog          collector of Q1 and input of stage 2, to L1
VCC1       analog          stage-1 supply behind the sense resistor Rs1, to L1
C2         analog          collector of Q2, to L2
VCC2       analog          stage-2 supply behind the sense resistor Rs2, to L2
RFOUT      output          RF output, DC-blocked by Cout
VDD        supply          supply of the bias, the DAC, Rs1, Rs2 and the decoupling
VSS        ground          ground of the core
TRIM3..0   input           trim code
ITEST      analog output   reference current copy
=========  ==============  ===================================================================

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
ITEST voltage at test         0.6               VDD - 0.1    V     tied to VDD in use
============================  =======  =======  ===========  ====  ================================

The corners of the sign-off are listed below. Each corner runs at the trim code that the trim
procedure picks for that corner's process and passives at 27 C without mismatch, as a trimmed
part runs in use.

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
pins and the supply and ground pin models of section 8. The noise figure is referred to a
50 ohm source at 290 K at every corner, with a noiseless load. ITEST is tied to VDD.

4. Electrical characteristics
-----------------------------

4.1 Figures at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the worst value of each row at each corner. Every figure is from the extracted
core (grulna_core extracted with its wiring capacitance, with the four lumped inductors) in
``signoff run signoff/grulna.toml`` of 2026-12-22, as recorded by ``make record``. The limits are
the specification's.

=======================================  =======  ======  ======  =======  =======  =========
Parameter                                Limit    tt      ss_hot  ff_cold  ss_cold  ss_fastrc
=======================================  =======  ======  ======  =======  =======  =========
Gain at 4.5 GHz (dB)                     >= 16    18.46   18.15   18.67    18.48    16.65
Gain ripple, 3 to 6 GHz (dB)             <= 3.0   2.44    2.88    2.03     2.83     2.50
Noise figure, worst in band (dB)         <= 4.0   2.77    3.56    2.05     2.45     3.69
S11, worst in band (dB)                  <= -5    -6.02   -6.39   -5.38    -6.35    -7.21
S22, worst in band (dB)                  <= -10   -14.3   -13.2   -14.7    -13.3    -15.4
Least K, 0.1 to 20 GHz                   > 1      2.99    3.03    2.94     2.93     3.52
Least B1, 0.1 to 20 GHz                  > 0      0.029   0.037   0.022    0.037    0.024
Tone gain after power-up (dB)            >= 16    18.34   18.03   18.55    18.35    16.53
Least bias loop phase margin (deg)       >= 45    76      84      62       76       83
Reference after a supply ramp, share     >= 0.7   1.02    0.93    1.13     0.94     1.13
=======================================  =======  ======  ======  =======  =======  =========

4.2 Further figures
~~~~~~~~~~~~~~~~~~~

The table gives the figures taken at one corner, each with its source and run. The stretch
limits gate nothing.

=================================================  ===========  =================  ==============  ===============================
Parameter                                          Limit        Value              Source          Run
=================================================  ===========  =================  ==============  ===============================
Supply power, tt                                   <= 19 mW     10.15 mW           extracted core  signoff run signoff/grulna.toml
Average noise figure, 3 to 6 GHz, tt (stretch)     <= 3.0 dB    2.15 dB            extracted core  signoff run signoff/grulna.toml
IIP3 at 4.5 GHz, two-tone transient, tt (stretch)  >= -18 dBm   -17.4 dBm          extracted core  signoff run signoff/grulna.toml
Q1 with Cex and Le, optimum source impedance                    74.7 + j85.1 ohm   schematic       make q1-device, outside CI
Q1 with Cex and Le, Fmin                                        0.34 dB            schematic       make q1-device, outside CI
Q1 with Cex and Le, noise figure from 50 ohm                    0.66 dB            schematic       make q1-device, outside CI
Model gain difference at 4.5 GHz, worst corner     <= 1 dB      0.12 dB            model           signoff run signoff/grulna.toml
=================================================  ===========  =================  ==============  ===============================

The model row gives the absolute difference of the model's gain from that of the extracted
transistors, at ss_hot (section 4.4). The Q1 figures are taken at tt and 4.5 GHz on the kit's model of Q1 as drawn, at
5 mA. The trimmed collector current is given in section 6.

4.3 Crossings outside the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shortest benches of each block were run once outside CI at the crossings of the
specification's ranges (``make crossings``, extracted core). Every row holds fast and hot at
1.14 V and with slow transistors and fast passives at -40 C. The gain ripple misses its 3.0 dB
row with fast transistors and slow passives at the two crossings below, where the gain is
lowest at 3 GHz, and at ss_hot with no VDD pin inductance (section 8.3), where it is lowest at
6 GHz. Three retunes of the inductors outside the core were run at these conditions and at the
nearest corners (``make crossing-attempts``, doc/runs/crossing_attempts.txt). Each moves the
gain slope one way and trades one end of the band against the other, so the three misses are
not mended and stand as pending. The table gives the ripple as built and with each retune.

=============================================  ======  =====  ==========  ==========  ==========  ==========
Ripple (dB)                                    VDD     Temp   as built    L2 6.3 nH   Lb 2.9 nH   L1 1.3 nH
=============================================  ======  =====  ==========  ==========  ==========  ==========
fast HBT, slow passives                        1.26    -40    3.23        3.15        3.16        3.67
fast HBT, slow passives                        1.14    85     3.19        3.11        3.12        3.63
ss_hot, 0 nH VDD pin                           1.14    85     3.19        3.21        3.35        2.78
ss_hot, 1 nH VDD pin                           1.14    85     2.88        2.91        3.04        3.15
=============================================  ======  =====  ==========  ==========  ==========  ==========

4.4 Model
~~~~~~~~~

The Verilog-A model (model/, compiled with OpenVAF) has one module for the input network and one
for each gain stage, built from ddt elements and white-noise sources. It names the hybrid-π
elements of Q1 and Q2 (rb, re, rπ, Cπ, Cbc, gm, ro and Cce), the series elements Lb, Le, Cin,
Cex, Cc, Cout, Rd1, Rd2, L1 and L2 with their losses, the feedback Rf and Cf, and a shunt to
VSS at every node. Its noise is the shot noise of each transistor's DC base and collector
currents and the thermal noise of every resistive element.

The parameters are fitted at each corner from block testbenches on the extracted core. The
whole macro runs in the sp testbench's fixture, so every stage is biased by its servo and
loaded by the next stage. Zero-volt sources split the nets at the elements that the model names.
Two AC runs, one from each port, give each series element's impedance, each node's shunt
admittance, and the common-emitter Y parameters of each transistor group, and each is fitted by
least squares from 1 to 9 GHz. The same run gives the transistors' S-parameters and noise,
against which the model is compared. The table gives the comparison at each corner from
``signoff run signoff/grulna.toml`` of 2026-12-22.

=======================================  =======  ======  ======  =======  =======  =========
Parameter                                Limit    tt      ss_hot  ff_cold  ss_cold  ss_fastrc
=======================================  =======  ======  ======  =======  =======  =========
Model gain at 4.5 GHz (dB)                        18.57   18.28   18.76    18.60    16.76
Transistor gain at 4.5 GHz (dB)                   18.48   18.16   18.68    18.49    16.66
Gain difference (dB)                     <= 1.0   0.10    0.12    0.08     0.11     0.10
Largest NF difference, 3 to 6 GHz (dB)            0.17    0.25    0.11     0.23     0.24
=======================================  =======  ======  ======  =======  =======  =========

The model's noise figure lies 0.1 to 0.25 dB below the transistors'. The fitted rb is the
small-signal equivalent of the kit's distributed base resistance, and the model carries neither
the kit model's correlated base and collector noise nor the noise of the bias circuit.

A planted fault swaps L1 and L2 at the top level (section 4.5), and it moves the model as it
moves the transistors. ``make model-fault`` records both runs at tt in doc/runs/model_fault.txt.

4.5 Planted faults
~~~~~~~~~~~~~~~~~~

Each sign-off plants the faults below in a copy of the project and requires that the named row
fails.

=======================  =====================================================  ==========  =============
Fault                    Slip                                                   Row failed  Configuration
=======================  =====================================================  ==========  =============
swapped_stage_loads      L1 and L2 swapped at the top level, 5.76 nH on C1 and  s22_max     grulna
                         1.4 nH on C2
startup_resistor_to_vss  supply end of the start-up resistor RSU drawn to VSS   startup     grulna
                         in place of VDD in the layout
swapped_servo_outputs    VB1 and VB2 routed to the wrong stages in the layout   lvs         grulna_core
=======================  =====================================================  ==========  =============

With the loads swapped, S22 at tt rises to -3.1 dB and the gain at 4.5 GHz falls from 18.46 to
17.77 dB on the transistors. The model follows, from 18.57 to 17.90 dB, and stays within
0.10 dB of the transistors (doc/runs/model_fault.txt). With the start-up resistor on VSS the
bias core stays off after the supply ramp at tt (1 µs ramp), ff_cold and ss_cold, where the
reference reaches less than 0.001 of its design value. At 85 C leakage still starts it.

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
TRIM3..0   driven to 0 or VDD by the tester, code 0 to 15
ITEST      current meter held between 0.6 V and VDD - 0.1 V, reading the current into
           the pin
=========  ===========================================================================

ITEST carries a 1:1 copy of the reference current, and Q1's collector current is 100 times it.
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
sample's mismatch stays fixed. An op that fails is taken again from the state that a supply ramp
settles to, from a deck loaded again with the same seed and so the same mismatch. The table gives the error of Q1's collector current from its
5.0 mA target in ``signoff run signoff/grulna.toml``.

==========================================  =========================  ========
Figure                                      Value                      Limit
==========================================  =========================  ========
Before trim, all samples                    -13.3 % to +20.7 %         no limit
After trim, worst at tt                     2.54 %                     4.0 %
After trim, worst at ss_hot                 2.45 %                     4.0 %
After trim, worst at ff_cold                3.27 % (1.20 V, sample 6)  4.0 %
==========================================  =========================  ========

A longer fixed-seed mismatch run of the same procedure was made outside CI (``make trim-mc``,
doc/runs/trim_mc.txt), on 200 samples (seeds 1 to 200) at each of the nine conditions above,
extracted core. No sample was refused. One sample, ff_cold at 1.20 V with seed 138, failed in
ngspice at its first operating point and has no figure. That run predates the restart from a
supply ramp, with which the sample trims from +11.28 % to 1.24 % (``make trim-seeds``,
doc/runs/trim_seeds.txt, seeds 1 to 145 at ff_cold and 1.20 V, all trimmed). The table gives Q1's error in percent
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

7. Area
-------

The drawn core grulna_core is 602.7 µm by 592.0 µm, or 0.357 mm² (356 816 µm², the area
reported by ``signoff run signoff/grulna_core.toml``). That run found zero DRC errors in the
kit's KLayout deck and an LVS match against the core's netlist. The four inductors are outside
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
Lb      RFIN, IN1     2.8       10               2.8 ohm
Le      E1, VSSRF     0.468     10               0.468 ohm
L1      C1, VCC1      1.4       10               1.4 ohm
L2      C2, VCC2      5.76      10               5.76 ohm
======  ============  ========  ===============  ==================

Le is sized net of the 50 pH ground pin model and of about 2 pH for the drawn emitter plate
from Q1 to E1, a hand estimate that extraction does not give. Le must be resized for any other
ground inductance.

8.2 Ground pins
~~~~~~~~~~~~~~~

VSSRF carries the return of Le alone and must be kept with the ground of the RFIN source.
Every other ground current returns through VSS. A shared ground pin puts its inductance in
series with Le, and with 0.2 nH of shared ground S11 reaches -4.8 dB at 6 GHz (grulna design
review, section 1, case DR7, a hand calculation). The testbenches put 50 pH in series with each
of VSS and VSSRF.

8.3 Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~

Both stage loads return to VDD through the sense resistors, so the supply pin is part of the RF
path. The testbenches feed VDD through 1 nH in series with 0.5 ohm. The core carries its own
decoupling, two cap_rfcmim capacitors of about 7.4 pF damped by about 8 ohm (grulna design
review, section 1, case R8). The gain ripple depends on the pin inductance, as the table below
shows (extracted core, ``make crossings`` for 0 and 2 nH, ``signoff run signoff/grulna.toml``
for 1 nH).

=========  ==========  ==========  ==========
Corner     0 nH        1 nH        2 nH
=========  ==========  ==========  ==========
ss_hot     3.19 dB     2.88 dB     2.90 dB
ff_cold    2.44 dB     2.03 dB     2.05 dB
=========  ==========  ==========  ==========

With no pin inductance the ripple at ss_hot misses the specification's 3.0 dB row.

8.4 Pads
~~~~~~~~

The pads and their ESD protection belong to the host chip. The kit's bond pad model is empty,
so the testbenches take each RF pad as 80 fF to ground in series with 20 ohm of substrate
resistance, for a 60 µm pad over substrate. A pad of another capacitance moves the input
match.
