.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

grulna design failures
======================

1. Gain path
------------

Each note gives the failure as it was seen in simulation, its cause and the fix that was made.

1.1 Le sized from fT gave too little input resistance
   Le chosen from wT Le = 50 ohm gave a real input part near 19 ohm instead of about 65. The
   Miller share of Cbc multiplies the input capacitance, so the degeneration slope at the input
   was only about 130 ohm per nH. Le was resized by simulating Re(Zin) directly (0.4 nH).

1.2 The planned stage-1 load gave negative input resistance
   L1 = 0.45 nH with Rd1 = 28 ohm gave S11 of -1.2 dB and Re(Zin) of 4 to 19 ohm. Cbc times the
   inductive part of the load gives an input conductance of about -w Cbc gm Im(ZL1). The load
   was made more resistive (Rd1 49 ohm) and tuned with a MIM capacitor on the collector.

1.3 A 1 pF interstage capacitor lost 3 dB
   Cc = 1 pF has 35 ohm of reactance at 4.5 GHz against a stage-2 input of about 40 ohm. Cc
   was raised to 3 pF.

1.4 The first-cut gain stopped near 15 dB
   With Q1 sized for Ropt = 50 ohm (nine Nx = 10 instances, Cbc about 167 fF), the Miller
   effect held the stage-1 gain from source to collector near 1 to 2, and the plan's budget had
   left it out. See the second pass below.

2. Testbenches and tools
------------------------

2.1 wrs2p stopped with "No Rbase vector given"
   ngspice 45 needs a vector Rbase in the S-parameter plot before wrs2p. The sp testbench sets
   it to 50 ohm.

2.2 A bias search diverged in the cold
   A Newton step on ln(Ic) for the stand-in base voltage overshot at ff_cold (36 mA). The search
   was changed to bisection with a fixed count of 22 steps.

2.3 A control-loop variable wrote into the analysis plot
   After an analysis, let inside a .control loop writes into that analysis's plot, and destroy
   all then removes it, so the search drove the stand-in base voltage to the rail. The loop now
   starts with setplot const.

2.4 The power testbench read a vector it had not saved
   The supply voltage was not in the save list, so the power figure failed to compute. The
   supply node is saved with the currents.
