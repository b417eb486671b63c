// ----------------------------------------------------------------------------
// grulna_input.va  input network of the grulna LNA
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module grulna_input(rfin, b1, e1, vssrf, vss);
    inout rfin, b1, e1, vssrf, vss;
    electrical rfin, b1, e1, vssrf, vss;
    electrical in1, lb_mid, cin_mid, cin_plate, le_mid;

    // base inductor Lb
    parameter real lb_l   = 2.8e-9  from (0:inf);
    parameter real lb_r   = 2.8     from (0:inf);
    parameter real lb_rp  = 1.3e3   from (0:inf);

    // input coupling capacitor Cin
    parameter real cin_c  = 9e-12   from (0:inf);
    parameter real cin_r  = 0.3     from (0:inf);
    parameter real cin_l  = 1e-12   from (0:inf);

    // emitter inductor Le
    parameter real le_l   = 0.47e-9 from (0:inf);
    parameter real le_r   = 0.47    from (0:inf);
    parameter real le_rp  = 220     from (0:inf);

    // node shunts to VSS: pad side of Cin, base (bias feed), emitter
    parameter real in1_g  = 1e-6    from (0:inf);
    parameter real in1_c  = 40e-15  from (0:inf);
    parameter real b1_g   = 0.4e-3  from (0:inf);
    parameter real b1_c   = 75e-15  from (0:inf);
    parameter real e1_g   = 0.7e-3  from (0:inf);
    parameter real e1_c   = 60e-15  from (0:inf);

    branch (rfin, lb_mid)     lb_flux;
    branch (in1, cin_mid)     cin_flux;
    branch (e1, le_mid)       le_flux;

    analog begin
        // Lb from RFIN to IN1
        V(lb_flux)         <+ lb_l * ddt(I(lb_flux));
        I(lb_mid, in1)     <+ V(lb_mid, in1) / lb_r;
        I(lb_mid, in1)     <+ white_noise(4 * `P_K * $temperature / lb_r, "lb_r");
        I(rfin, in1)       <+ V(rfin, in1) / lb_rp;
        I(rfin, in1)       <+ white_noise(4 * `P_K * $temperature / lb_rp, "lb_rp");

        // Cin from IN1 to B1
        V(cin_flux)        <+ cin_l * ddt(I(cin_flux));
        I(cin_mid, cin_plate) <+ V(cin_mid, cin_plate) / cin_r;
        I(cin_mid, cin_plate) <+ white_noise(4 * `P_K * $temperature / cin_r, "cin_r");
        I(cin_plate, b1)   <+ cin_c * ddt(V(cin_plate, b1));

        // Le from E1 to VSSRF
        V(le_flux)         <+ le_l * ddt(I(le_flux));
        I(le_mid, vssrf)   <+ V(le_mid, vssrf) / le_r;
        I(le_mid, vssrf)   <+ white_noise(4 * `P_K * $temperature / le_r, "le_r");
        I(e1, vssrf)       <+ V(e1, vssrf) / le_rp;
        I(e1, vssrf)       <+ white_noise(4 * `P_K * $temperature / le_rp, "le_rp");

        // node shunts
        I(in1, vss)        <+ in1_g * V(in1, vss) + in1_c * ddt(V(in1, vss));
        I(in1, vss)        <+ white_noise(4 * `P_K * $temperature * in1_g, "in1_g");
        I(b1, vss)         <+ b1_g * V(b1, vss) + b1_c * ddt(V(b1, vss));
        I(b1, vss)         <+ white_noise(4 * `P_K * $temperature * b1_g, "b1_g");
        I(e1, vss)         <+ e1_g * V(e1, vss) + e1_c * ddt(V(e1, vss));
        I(e1, vss)         <+ white_noise(4 * `P_K * $temperature * e1_g, "e1_g");
    end
endmodule
