.. ---------------------------------------------------------------------------
.. routes.rst  hand count of the grulna core's routes
.. ---------------------------------------------------------------------------

grulna_core routes
==================

The extraction of grulna_core holds capacitance only, so no bench sees the resistance of a route.
The routes that carry a stage current or a supply current are counted here by hand from the
rectangles of the layout scripts in layout/, and the via counts are taken from the core's GDS
(make layout).

1. Supply feeds
---------------

VDD enters on TopMetal1 at the left edge of the core and runs on a 10 µm TopMetal1 trunk across
the bias cell, centred 33 µm above its bottom edge. A short TopMetal1 tab joins the trunk to the
middle of each bank's VDD comb, which is the bank's star point, and the trunk ends on the
TopMetal1 plates of the VDD decoupling, from which a stack feeds the DAC. VCC1 and VCC2 leave the
middle of each bank's VCC comb on TopMetal1, run below the bias cell and drop onto the top end of
each stage's VCC rail. Each bank keeps its own Kelvin sense line from the end of its VCC comb to
its follower gate. A Metal5 rail along the top edge and the bias cell's Metal2 riser join the bias
cell's top VDD port to the DAC and to the star points, and carry only the rest of the bias
current.

Each route is counted at a design current at or above the measured one. At ss_fastrc, the
85 C corner with the highest currents, the extracted core draws 10.20 mA from VDD (idd_ma of
``signoff sim signoff/grulna.toml power --corner ss_fastrc``), and Q1's emitter and L2 carry
6.12 mA and 3.56 mA (ie1_ma and il2_ma of ``signoff sim signoff/grulna.toml tran --corner
ss_fastrc``). The count takes 10.5 mA at the VDD pin, 6.5 mA in the Rs1 bank and VCC1, 4.5 mA in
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

The table below gives every route of the supply feeds. Coordinates are in µm in the core's
frame. Routes V, C and D are drawn for these feeds, C6 and D7 are the stages' own vias from the
pad to the Metal2 rail, and routes T and B carry only the rest of the bias current.

=====  ====  ========================  ========================  =========  ======  ========  =======  ============  ====  ===  ====  =============  =====
Route  Net   From                      To                        Layer      Length  Width     Squares  Sheet         R     L    I     Density        Limit
                                                                            µm      µm, vias           mohm/sq, ohm  mohm  pH   mA    mA/µm, mA/via
=====  ====  ========================  ========================  =========  ======  ========  =======  ============  ====  ===  ====  =============  =====
V1     VDD   VDD pin (-16, 228)        bank-1 star (72, 228)     TopMetal1  88.0    10        8.80     25.5          224   57   10.5  1.05           15
V2     VDD   trunk (72, 223)           bank-1 comb (72, 216.8)   TopMetal1  6.2     10        0.62     25.5          16    1    7.1   0.71           15
V3     VDD   bank-1 star (72, 228)     bank-2 star (352, 228)    TopMetal1  280.0   10        28.00    25.5          714   244  5.1   0.51           15
V4     VDD   trunk (352, 223)          bank-2 comb (352, 220.2)  TopMetal1  2.8     10        0.28     25.5          7     1    5.1   0.51           15
V5     VDD   bank-2 star (352, 228)    decoupling (500, 228)     TopMetal1  148.0   10        14.80    25.5          377   110  0.6   0.06           15
V6     VDD   decoupling (506, 228)     DAC stack (502, 362)      TopMetal1  134.0   12.5      10.72    25.5          273   93   0.6   0.05           15
V7a    VDD   DAC stack                                           TopVia1            57 vias            4.8           84         0.6   0.011          1.4
V7b    VDD   DAC stack                                           Via4               198 vias           24.1          122        0.6   0.003          0.4
V7c    VDD   DAC stack                                           Via3               198 vias           24.1          122        0.6   0.003          0.4
V7d    VDD   DAC stack (502, 370)      DAC strip (502, 381.5)    Metal3     11.5    4         2.88     123.9         356   5    0.6   0.15           2
T1     VDD   DAC strip (502, 381.5)    riser (553, 381.5)        Metal3     51.0    3         17.00    123.9         2106  40   0.6   0.20           2
T2     VDD   riser (553, 381.5)        top rail (553, 571)       Metal3     189.5   6         31.58    123.9         3913  173  0.6   0.10           2
T3a    VDD   riser stack                                         Via3               220 vias           24.1          109        0.6   0.003          0.4
T3b    VDD   riser stack                                         Via4               220 vias           24.1          109        0.6   0.003          0.4
T4     VDD   top rail (553, 571)       top rail (16, 571)        Metal5     537.0   10        53.70    123.9         6654  551  0.6   0.06           2
T5a    VDD   bias port stack                                     Via4               400 vias           24.1          60         0.6   0.002          0.4
T5b    VDD   bias port stack                                     Via3               400 vias           24.1          60         0.6   0.002          0.4
T5c    VDD   top rail (16, 571)        bias top port (16, 544)   Metal3     27.0    10        2.70     123.9         335   12   0.6   0.06           2
B1     VDD   bank-1 star (72, 216.9)   channel 0 (72, 306)       Metal2     89.1    2         44.55    123.9         5520  85   0.6   0.30           2
B2     VDD   channel 0 (72, 306)       riser (16, 306)           Metal1     56.0    4         14.00    161.6         2263  42   0.6   0.15           1
B3     VDD   riser (16, 306)           bias top port (16, 544)   Metal2     238.0   6         39.67    123.9         4915  229  0.6   0.10           2
C1     VCC1  bank-1 comb (72, 201.7)   bar (72, 192)             TopMetal1  9.7     20        0.48     25.5          12    2    6.5   0.33           15
C2     VCC1  bar (72, 184)             drop (217.5, 184)         TopMetal1  145.5   16        9.09     25.5          232   97   6.5   0.41           15
C3     VCC1  drop (217.5, 184)         stack (217.5, 156)        TopMetal1  28.0    5         5.60     25.5          143   15   6.5   1.30           15
C4a    VCC1  drop stack                                          TopVia1            110 vias           4.8           44         6.5   0.059          1.4
C4b    VCC1  drop stack                                          Via4               312 vias           24.1          77         6.5   0.021          0.4
C4c    VCC1  drop stack                                          Via3               312 vias           24.1          77         6.5   0.021          0.4
C5     VCC1  stack (217.5, 156)        rail top (217.5, 143.5)   Metal3     12.5    5         2.50     123.9         310   5    6.5   1.30           2
C6     VCC1  rail top pad                                        Via2               40 vias            24.1          602        6.5   0.163          0.4
D1     VCC2  bank-2 comb (352, 201.7)  bar (352, 192)            TopMetal1  9.7     20        0.48     25.5          12    2    4.5   0.23           15
D2     VCC2  bar (352, 184)            stack (404.6, 184)        TopMetal1  52.6    16        3.29     25.5          84    25   4.5   0.28           15
D3     VCC2  TopVia1 stack                                       TopVia1            288 vias           4.8           17         4.5   0.016          1.4
D4     VCC2  stack (404.6, 184)        island (404.6, 174)       Metal5     10.0    15        0.67     123.9         83    3    4.5   0.30           2
D5a    VCC2  island stack                                        Via4               174 vias           24.1          138        4.5   0.026          0.4
D5b    VCC2  island stack                                        Via3               174 vias           24.1          138        4.5   0.026          0.4
D6     VCC2  island (404.6, 174)       rail top (404.6, 163.5)   Metal3     10.5    5         2.10     123.9         260   4    4.5   0.90           2
D7     VCC2  rail top pad                                        Via2               45 vias            24.1          535        4.5   0.100          0.4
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
VDD pin to the DAC's VDD strip               V1, V3, V5, V6, V7               6.8
VDD pin to the bias top port by the DAC      V1, V3, V5, V6, V7, T1 to T5     14.8
VDD pin to the bias top port by star 1       V1, V2, B1 to B3                 10.1
VCC1 bank terminal to the rail's top end     C1 to C6                         9.7
VCC2 bank terminal to the rail's top end     D1 to D7                         5.7
===========================================  ===============================  =============

The bias cell's channel-0 Metal1 track also joins the two star points, in parallel with route
V3, at about 30 times its resistance, and is left out of the count.
