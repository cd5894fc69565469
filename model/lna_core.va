`include "disciplines.vams"
`include "constants.vams"

// rf pair of lna_core with its bias feeds, about one closed-loop operating point.
// cp, cc, ls and the coils stay outside.

module lna_core_model(gn, sn, gp, out, vdd, vss);
    inout gn, sn, gp, out, vdd, vss;
    electrical gn, sn, gp, out, vdd, vss;
    electrical gin, gip, decap, decap2, substrate;

    // operating point
    parameter real i0 = 6e-3 from [0:inf);
    parameter real vgs0_n = 0.75;
    parameter real vds0_n = 0.6;
    parameter real vsb0_n = 0.0;
    parameter real vsg0_p = 0.75;
    parameter real vsd0_p = 0.6;
    parameter real vfeed_n = 0.75;
    parameter real vfeed_p = 0.75;

    // drain current of mn in its vgs (u) and vds (w)
    parameter real g1_n = 0.0;
    parameter real g2_n = 0.0;
    parameter real g3_n = 0.0;
    parameter real gd1_n = 0.0;
    parameter real gd2_n = 0.0;
    parameter real gd3_n = 0.0;
    parameter real x11_n = 0.0;
    parameter real x21_n = 0.0;
    parameter real x12_n = 0.0;
    parameter real gmb_n = 0.0;
    parameter real taub_n = 0.0;

    // drain current of mp in its vsg (u) and vsd (w)
    parameter real g1_p = 0.0;
    parameter real g2_p = 0.0;
    parameter real g3_p = 0.0;
    parameter real gd1_p = 0.0;
    parameter real gd2_p = 0.0;
    parameter real gd3_p = 0.0;
    parameter real x11_p = 0.0;
    parameter real x21_p = 0.0;
    parameter real x12_p = 0.0;

    // gate resistance, charge and delay
    parameter real rg_n = 1.0 from (0:inf);
    parameter real cgs_n = 0.0;
    parameter real cgd_n = 0.0;
    parameter real cds_n = 0.0;
    parameter real tau_n = 0.0;
    parameter real rg_p = 1.0 from (0:inf);
    parameter real cgs_p = 0.0;
    parameter real cgd_p = 0.0;
    parameter real cds_p = 0.0;
    parameter real tau_p = 0.0;

    // bias feeds and shunts
    parameter real gfeed_n = 0.0;
    parameter real cfeed_n = 0.0;
    parameter real gfeed_p = 0.0;
    parameter real cfeed_p = 0.0;
    parameter real cgp = 0.0;
    parameter real cgg = 0.0;
    parameter real cgo = 0.0;
    parameter real cout = 0.0;
    parameter real csn = 0.0;
    parameter real cdd = 1e-12 from (0:inf);
    parameter real rdd = 1.0 from (0:inf);
    parameter real cdd2 = 1e-12 from (0:inf);
    parameter real rdd2 = 1.0 from (0:inf);
    parameter real csub = 1e-15 from (0:inf);
    parameter real rsub = 1e3 from (0:inf);
    parameter real gdd = 0.0;

    // noise currents, A^2/Hz
    parameter real sid_n = 0.0 from [0:inf);
    parameter real sid_p = 0.0 from [0:inf);
    parameter real sfeed_n = 0.0 from [0:inf);
    parameter real sfeed_p = 0.0 from [0:inf);

    // the polynomial holds exactly within +-vknee of the operating point, and
    // its higher terms level off beyond it, so that an operating-point search
    // cannot settle on a far root of the cubic
    parameter real vknee = 0.35 from (0:inf);
    parameter real vsoft = 0.25 from (0:inf);

    real u_n, w_n, u_p, w_p, a_n, b_n, a_p, b_p, id_n, id_p;

    analog function real level;
        input x, knee, soft;
        real x, knee, soft;
        begin
            if (x > knee)
                level = knee + soft*tanh((x - knee)/soft);
            else if (x < -knee)
                level = -knee + soft*tanh((x + knee)/soft);
            else
                level = x;
        end
    endfunction

    analog begin
        u_n = V(gin, sn) - vgs0_n;
        w_n = V(out, sn) - vds0_n;
        u_p = V(vdd, gip) - vsg0_p;
        w_p = V(vdd, out) - vsd0_p;
        a_n = level(u_n, vknee, vsoft);
        b_n = level(w_n, vknee, vsoft);
        a_p = level(u_p, vknee, vsoft);
        b_p = level(w_p, vknee, vsoft);

        id_n = i0 + g1_n*u_n + gd1_n*w_n
             + g2_n*a_n*a_n + g3_n*a_n*a_n*a_n + gd2_n*b_n*b_n + gd3_n*b_n*b_n*b_n
             + x11_n*a_n*b_n + x21_n*a_n*a_n*b_n + x12_n*a_n*b_n*b_n
             - gmb_n*(V(sn, vss) - vsb0_n);
        id_p = i0 + g1_p*u_p + gd1_p*w_p
             + g2_p*a_p*a_p + g3_p*a_p*a_p*a_p + gd2_p*b_p*b_p + gd3_p*b_p*b_p*b_p
             + x11_p*a_p*b_p + x21_p*a_p*a_p*b_p + x12_p*a_p*b_p*b_p;

        // mn
        I(gn, gin) <+ V(gn, gin)/rg_n;
        I(gn, gin) <+ white_noise(4*`P_K*$temperature/rg_n, "rg_n");
        I(gin, sn) <+ cgs_n*ddt(V(gin, sn));
        I(gin, out) <+ cgd_n*ddt(V(gin, out));
        I(out, sn) <+ id_n - tau_n*g1_n*ddt(V(gin, sn)) + taub_n*gmb_n*ddt(V(sn, vss));
        I(out, sn) <+ cds_n*ddt(V(out, sn));
        I(out, sn) <+ white_noise(sid_n, "id_n");

        // mp
        I(gp, gip) <+ V(gp, gip)/rg_p;
        I(gp, gip) <+ white_noise(4*`P_K*$temperature/rg_p, "rg_p");
        // written in the sense of the probe v(vdd, gip), because openvaf dropped this
        // contribution when the two senses differed
        I(vdd, gip) <+ cgs_p*ddt(V(vdd, gip));
        I(gip, out) <+ cgd_p*ddt(V(gip, out));
        I(vdd, out) <+ id_p - tau_p*g1_p*ddt(V(vdd, gip));
        I(out, vdd) <+ cds_p*ddt(V(out, vdd));
        I(vdd, out) <+ white_noise(sid_p, "id_p");

        // bias feeds: mn's gate from the mirror, mp's from the servo
        I(gn, vss) <+ gfeed_n*(V(gn, vss) - vfeed_n) + cfeed_n*ddt(V(gn, vss));
        I(gn, vss) <+ white_noise(sfeed_n, "feed_n");
        I(gp, vdd) <+ gfeed_p*(V(gp, vdd) + vfeed_p) + cfeed_p*ddt(V(gp, vdd));
        I(gp, vdd) <+ white_noise(sfeed_p, "feed_p");

        // shunts and decoupling
        I(gp, vss) <+ cgp*ddt(V(gp, vss));
        I(gn, gp) <+ cgg*ddt(V(gn, gp));
        I(gn, out) <+ cgo*ddt(V(gn, out));
        I(out, vss) <+ cout*ddt(V(out, vss));

        // drain loss to the substrate, which rises with frequency
        I(out, substrate) <+ V(out, substrate)/rsub;
        I(substrate, vss) <+ csub*ddt(V(substrate, vss));
        I(sn, vss) <+ csn*ddt(V(sn, vss));
        I(vdd, decap) <+ V(vdd, decap)/rdd;
        I(decap, vss) <+ cdd*ddt(V(decap, vss));
        I(vdd, decap2) <+ V(vdd, decap2)/rdd2;
        I(decap2, vss) <+ cdd2*ddt(V(decap2, vss));
        I(vdd, vss) <+ gdd*V(vdd, vss);
    end
endmodule
