// ----------------------------------------------------------------------------
// grulna_stage2.va  shunt-feedback output stage of the grulna LNA
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module grulna_stage2(c1, rfout, vss);
    inout c1, rfout, vss;
    electrical c1, rfout, vss;
    electrical b2, c2, base, emitter, vcc2, cc_mid, cc_plate, fb_mid, fb_plate,
               l2_mid, cout_mid, cout_plate, bypass_mid, bypass_plate;

    // Q2 hybrid-pi, three devices together
    parameter real rb     = 5       from (0:inf);
    parameter real re     = 2       from (0:inf);
    parameter real rpi    = 7e3     from (0:inf);
    parameter real cpi    = 90e-15  from (0:inf);
    parameter real cbc    = 33e-15  from (0:inf);
    parameter real gm     = 0.12    from (0:inf);
    parameter real ro     = 3e4     from (0:inf);
    parameter real cce    = 6e-15   from [0:inf);

    // Q2 DC currents for shot noise
    parameter real ib     = 4e-6    from [0:inf);
    parameter real ic     = 3e-3    from [0:inf);

    // interstage capacitor Cc
    parameter real cc_c   = 2e-12   from (0:inf);
    parameter real cc_r   = 0.1     from (0:inf);
    parameter real cc_l   = 1e-12   from (0:inf);

    // feedback Rf and Cf from C2 to B2
    parameter real fb_r   = 320     from (0:inf);
    parameter real fb_c   = 1.36e-12 from (0:inf);
    parameter real fb_l   = 1e-12   from (0:inf);

    // load: Rd2 and its capacitance, L2 with its losses
    parameter real rd2_r  = 210     from (0:inf);
    parameter real rd2_c  = 1e-15   from [0:inf);
    parameter real l2_l   = 5.76e-9 from (0:inf);
    parameter real l2_r   = 5.76    from (0:inf);
    parameter real l2_rp  = 2.7e3   from (0:inf);

    // output capacitor Cout
    parameter real cout_c = 12e-12  from (0:inf);
    parameter real cout_r = 0.5     from (0:inf);
    parameter real cout_l = 1e-12   from (0:inf);

    // node shunts to VSS: base, collector, output pin
    parameter real b2_g   = 0.13e-3 from (0:inf);
    parameter real b2_c   = 100e-15 from (0:inf);
    parameter real c2_g   = 1e-5    from (0:inf);
    parameter real c2_c   = 40e-15  from (0:inf);
    parameter real rfout_g = 45e-6  from (0:inf);
    parameter real rfout_c = 90e-15 from (0:inf);

    // VCC2: sense bank conductance, bypass capacitor with its losses
    parameter real vcc2_g = 0.03    from (0:inf);
    parameter real vcc2_c = 6e-12   from (0:inf);
    parameter real vcc2_r = 0.5     from (0:inf);
    parameter real vcc2_l = 10e-12  from (0:inf);

    branch (c1, cc_mid)       cc_flux;
    branch (c2, fb_mid)       fb_flux;
    branch (c2, l2_mid)       l2_flux;
    branch (c2, cout_mid)     cout_flux;
    branch (vcc2, bypass_mid) bypass_flux;

    analog begin
        // Cc from C1 to B2
        V(cc_flux)         <+ cc_l * ddt(I(cc_flux));
        I(cc_mid, cc_plate) <+ V(cc_mid, cc_plate) / cc_r;
        I(cc_mid, cc_plate) <+ white_noise(4 * `P_K * $temperature / cc_r, "cc_r");
        I(cc_plate, b2)    <+ cc_c * ddt(V(cc_plate, b2));

        // Q2, emitter on VSS
        I(b2, base)        <+ V(b2, base) / rb;
        I(b2, base)        <+ white_noise(4 * `P_K * $temperature / rb, "rb");
        I(emitter, vss)    <+ V(emitter, vss) / re;
        I(emitter, vss)    <+ white_noise(4 * `P_K * $temperature / re, "re");
        I(base, emitter)   <+ V(base, emitter) / rpi + cpi * ddt(V(base, emitter));
        I(base, emitter)   <+ white_noise(2 * `P_Q * ib, "base_shot");
        I(base, c2)        <+ cbc * ddt(V(base, c2));
        I(c2, emitter)     <+ gm * V(base, emitter) + V(c2, emitter) / ro
                              + cce * ddt(V(c2, emitter));
        I(c2, emitter)     <+ white_noise(2 * `P_Q * ic, "collector_shot");

        // feedback from C2 to B2
        V(fb_flux)         <+ fb_l * ddt(I(fb_flux));
        I(fb_mid, fb_plate) <+ V(fb_mid, fb_plate) / fb_r;
        I(fb_mid, fb_plate) <+ white_noise(4 * `P_K * $temperature / fb_r, "fb_r");
        I(fb_plate, b2)    <+ fb_c * ddt(V(fb_plate, b2));

        // load from C2 to VCC2
        I(c2, vcc2)        <+ V(c2, vcc2) / rd2_r + rd2_c * ddt(V(c2, vcc2));
        I(c2, vcc2)        <+ white_noise(4 * `P_K * $temperature / rd2_r, "rd2_r");
        V(l2_flux)         <+ l2_l * ddt(I(l2_flux));
        I(l2_mid, vcc2)    <+ V(l2_mid, vcc2) / l2_r;
        I(l2_mid, vcc2)    <+ white_noise(4 * `P_K * $temperature / l2_r, "l2_r");
        I(c2, vcc2)        <+ V(c2, vcc2) / l2_rp;
        I(c2, vcc2)        <+ white_noise(4 * `P_K * $temperature / l2_rp, "l2_rp");

        // Cout from C2 to RFOUT
        V(cout_flux)       <+ cout_l * ddt(I(cout_flux));
        I(cout_mid, cout_plate) <+ V(cout_mid, cout_plate) / cout_r;
        I(cout_mid, cout_plate) <+ white_noise(4 * `P_K * $temperature / cout_r, "cout_r");
        I(cout_plate, rfout) <+ cout_c * ddt(V(cout_plate, rfout));

        // node shunts
        I(b2, vss)         <+ b2_g * V(b2, vss) + b2_c * ddt(V(b2, vss));
        I(b2, vss)         <+ white_noise(4 * `P_K * $temperature * b2_g, "b2_g");
        I(c2, vss)         <+ c2_g * V(c2, vss) + c2_c * ddt(V(c2, vss));
        I(c2, vss)         <+ white_noise(4 * `P_K * $temperature * c2_g, "c2_g");
        I(vcc2, vss)       <+ vcc2_g * V(vcc2, vss);
        I(vcc2, vss)       <+ white_noise(4 * `P_K * $temperature * vcc2_g, "vcc2_g");

        // bypass capacitor on VCC2
        V(bypass_flux)     <+ vcc2_l * ddt(I(bypass_flux));
        I(bypass_mid, bypass_plate) <+ V(bypass_mid, bypass_plate) / vcc2_r;
        I(bypass_mid, bypass_plate) <+ white_noise(4 * `P_K * $temperature / vcc2_r, "vcc2_r");
        I(bypass_plate, vss) <+ vcc2_c * ddt(V(bypass_plate, vss));
        I(rfout, vss)      <+ rfout_g * V(rfout, vss) + rfout_c * ddt(V(rfout, vss));
        I(rfout, vss)      <+ white_noise(4 * `P_K * $temperature * rfout_g, "rfout_g");
    end
endmodule
