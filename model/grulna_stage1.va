// ----------------------------------------------------------------------------
// grulna_stage1.va  first gain stage of the grulna LNA
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module grulna_stage1(b1, e1, c1, vss);
    inout b1, e1, c1, vss;
    electrical b1, e1, c1, vss;
    electrical base, emitter, vcc1, bypass_mid, bypass_plate, cex_mid, cex_plate, l1_mid;

    // Q1 hybrid-pi, five devices together
    parameter real rb     = 1       from (0:inf);
    parameter real re     = 2       from (0:inf);
    parameter real rpi    = 3e3     from (0:inf);
    parameter real cpi    = 260e-15 from (0:inf);
    parameter real cbc    = 90e-15  from (0:inf);
    parameter real gm     = 0.2     from (0:inf);
    parameter real ro     = 3e4     from (0:inf);
    parameter real cce    = 1e-18   from [0:inf);

    // Q1 DC currents for shot noise
    parameter real ib     = 6e-6    from [0:inf);
    parameter real ic     = 5e-3    from [0:inf);

    // base-emitter capacitor Cex
    parameter real cex_c  = 100e-15 from (0:inf);
    parameter real cex_r  = 0.3     from (0:inf);
    parameter real cex_l  = 1e-12   from (0:inf);

    // load: Rd1 and its capacitance, L1 with its losses
    parameter real rd1_r  = 150     from (0:inf);
    parameter real rd1_c  = 3e-15   from [0:inf);
    parameter real l1_l   = 1.4e-9  from (0:inf);
    parameter real l1_r   = 1.4     from (0:inf);
    parameter real l1_rp  = 650     from (0:inf);

    // collector node shunt to VSS
    parameter real c1_g   = 1e-9    from (0:inf);
    parameter real c1_c   = 110e-15 from (0:inf);

    // VCC1: sense bank conductance, bypass capacitor with its losses
    parameter real vcc1_g = 0.03    from (0:inf);
    parameter real vcc1_c = 3e-12   from (0:inf);
    parameter real vcc1_r = 0.5     from (0:inf);
    parameter real vcc1_l = 10e-12  from (0:inf);

    branch (b1, cex_mid)      cex_flux;
    branch (c1, l1_mid)       l1_flux;
    branch (vcc1, bypass_mid) bypass_flux;

    analog begin
        // Q1
        I(b1, base)        <+ V(b1, base) / rb;
        I(b1, base)        <+ white_noise(4 * `P_K * $temperature / rb, "rb");
        I(emitter, e1)     <+ V(emitter, e1) / re;
        I(emitter, e1)     <+ white_noise(4 * `P_K * $temperature / re, "re");
        I(base, emitter)   <+ V(base, emitter) / rpi + cpi * ddt(V(base, emitter));
        I(base, emitter)   <+ white_noise(2 * `P_Q * ib, "base_shot");
        I(base, c1)        <+ cbc * ddt(V(base, c1));
        I(c1, emitter)     <+ gm * V(base, emitter) + V(c1, emitter) / ro
                              + cce * ddt(V(c1, emitter));
        I(c1, emitter)     <+ white_noise(2 * `P_Q * ic, "collector_shot");

        // Cex from B1 to E1
        V(cex_flux)        <+ cex_l * ddt(I(cex_flux));
        I(cex_mid, cex_plate) <+ V(cex_mid, cex_plate) / cex_r;
        I(cex_mid, cex_plate) <+ white_noise(4 * `P_K * $temperature / cex_r, "cex_r");
        I(cex_plate, e1)   <+ cex_c * ddt(V(cex_plate, e1));

        // load from C1 to VCC1
        I(c1, vcc1)        <+ V(c1, vcc1) / rd1_r + rd1_c * ddt(V(c1, vcc1));
        I(c1, vcc1)        <+ white_noise(4 * `P_K * $temperature / rd1_r, "rd1_r");
        V(l1_flux)         <+ l1_l * ddt(I(l1_flux));
        I(l1_mid, vcc1)    <+ V(l1_mid, vcc1) / l1_r;
        I(l1_mid, vcc1)    <+ white_noise(4 * `P_K * $temperature / l1_r, "l1_r");
        I(c1, vcc1)        <+ V(c1, vcc1) / l1_rp;
        I(c1, vcc1)        <+ white_noise(4 * `P_K * $temperature / l1_rp, "l1_rp");

        // node shunts
        I(c1, vss)         <+ c1_g * V(c1, vss) + c1_c * ddt(V(c1, vss));
        I(c1, vss)         <+ white_noise(4 * `P_K * $temperature * c1_g, "c1_g");
        I(vcc1, vss)       <+ vcc1_g * V(vcc1, vss);
        I(vcc1, vss)       <+ white_noise(4 * `P_K * $temperature * vcc1_g, "vcc1_g");

        // bypass capacitor on VCC1
        V(bypass_flux)     <+ vcc1_l * ddt(I(bypass_flux));
        I(bypass_mid, bypass_plate) <+ V(bypass_mid, bypass_plate) / vcc1_r;
        I(bypass_mid, bypass_plate) <+ white_noise(4 * `P_K * $temperature / vcc1_r, "vcc1_r");
        I(bypass_plate, vss) <+ vcc1_c * ddt(V(bypass_plate, vss));
    end
endmodule
