`include "constants.vams"
`include "disciplines.vams"

module pawl_bridge(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, EN, CHOP, CLK, CDIV0, CDIV1, VREF);
    inout VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, EN, CHOP, CLK, CDIV0, CDIV1, VREF;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, EN, CHOP, CLK, CDIV0, CDIV1, VREF;
    electrical a, ae, p, b, tap_open, tap, ota_noise, core_noise, buffer_noise;
    electrical source_noise, common_noise, loop_drive, loop_out;

    parameter real tnom = 27.0;

    // pnp_05v5 unit
    parameter real is0 = 1e-17 from (0:inf);
    parameter real xti = 3.0;
    parameter real eg = 1.12;
    parameter real nf = 1.0 from (0:inf);
    parameter real nf1 = 0.0;
    parameter real nf2 = 0.0;

    // res_high_po: core unit, string step, string top and one bottom segment
    parameter real unit_r0 = 10.6e3 from (0:inf);
    parameter real unit_tc1 = 0.0;
    parameter real unit_tc2 = 0.0;
    parameter real step_r0 = 89.5e3 from (0:inf);
    parameter real step_tc1 = 0.0;
    parameter real step_tc2 = 0.0;
    parameter real top_r0 = 480e3 from (0:inf);
    parameter real top_tc1 = 0.0;
    parameter real top_tc2 = 0.0;
    parameter real bottom_r0 = 3.63e6 from (0:inf);
    parameter real bottom_tc1 = 0.0;
    parameter real bottom_tc2 = 0.0;

    // a sample's own scale of each core string, 1 at nominal
    parameter real r1_scale = 1.0 from (0:inf);
    parameter real rd_scale = 1.0 from (0:inf);
    parameter real rb_scale = 1.0 from (0:inf);
    parameter real rma_scale = 1.0 from (0:inf);
    parameter real rmb_scale = 1.0 from (0:inf);

    // units of each string
    parameter integer r1_units = 2;
    parameter integer rd_units = 9;
    parameter integer rb_units = 26;
    parameter integer rma_units = 10;
    parameter integer rmb_units = 122;
    parameter integer q2_units = 24;
    parameter integer steps = 15;
    parameter integer bottom_segments = 4;

    // supply at which the terms below were fitted; each *_vdd term is a slope per volt from it
    parameter real vdd_fit = 1.8 from (0:inf);

    // OTA chopped: the residual offset, averaged over whole chopping periods
    parameter real vos_chop0 = 0.0;
    parameter real vos_chop1 = 0.0;
    parameter real vos_chop2 = 0.0;

    // output resistance to VSS while EN is low
    parameter real off_r = 1e3 from (0:inf);

    // OTA: V(X) - V(Y) at the output that sets the mirror's current
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real vos2 = 0.0;
    parameter real vos_vdd0 = 0.0;
    parameter real vos_vdd1 = 0.0;
    parameter real vos_vdd2 = 0.0;

    // mirror: the currents into Y, A and B over that into X
    parameter real y_ratio0 = 1.0;
    parameter real y_ratio1 = 0.0;
    parameter real y_ratio2 = 0.0;
    parameter real y_ratio_vdd0 = 0.0;
    parameter real y_ratio_vdd1 = 0.0;
    parameter real y_ratio_vdd2 = 0.0;
    parameter real a_ratio0 = 1.0;
    parameter real a_ratio1 = 0.0;
    parameter real a_ratio2 = 0.0;
    parameter real a_ratio_vdd0 = 0.0;
    parameter real a_ratio_vdd1 = 0.0;
    parameter real a_ratio_vdd2 = 0.0;
    parameter real b_ratio0 = 1.0;
    parameter real b_ratio1 = 0.0;
    parameter real b_ratio2 = 0.0;
    parameter real b_ratio_vdd0 = 0.0;
    parameter real b_ratio_vdd1 = 0.0;
    parameter real b_ratio_vdd2 = 0.0;

    // buffer: VREF - TAP
    parameter real buffer_vos0 = 0.0;
    parameter real buffer_vos1 = 0.0;
    parameter real buffer_vos2 = 0.0;
    parameter real buffer_vos_vdd0 = 0.0;
    parameter real buffer_vos_vdd1 = 0.0;
    parameter real buffer_vos_vdd2 = 0.0;

    // tap filter: the string's, the tree's and CF's capacitance as one, behind the code's Thevenin resistance
    parameter real tap_c = 2e-12 from [0:inf);

    // input noise densities in V^2/Hz: white, and flicker at 1 Hz
    parameter real ota_white = 0.0 from [0:inf);
    parameter real ota_flicker = 0.0 from [0:inf);
    parameter real buffer_white = 0.0 from [0:inf);
    parameter real buffer_flicker = 0.0 from [0:inf);

    // mirror: each source's own drain current noise in A^2/Hz, and that of the PBIAS branch, common to
    // every arm, relative to the arm's current in 1/Hz
    parameter real mirror_x_white = 0.0 from [0:inf);
    parameter real mirror_x_flicker = 0.0 from [0:inf);
    parameter real mirror_y_white = 0.0 from [0:inf);
    parameter real mirror_y_flicker = 0.0 from [0:inf);
    parameter real mirror_a_white = 0.0 from [0:inf);
    parameter real mirror_a_flicker = 0.0 from [0:inf);
    parameter real mirror_b_white = 0.0 from [0:inf);
    parameter real mirror_b_flicker = 0.0 from [0:inf);
    parameter real mirror_common_white = 0.0 from [0:inf);
    parameter real mirror_common_flicker = 0.0 from [0:inf);

    // balancing loop: gain / ((1 + jf/loop_pole1)(1 + jf/loop_pole2)), poles in Hz
    parameter real loop_gain = 1e4 from (0:inf);
    parameter real loop_pole1 = 1e3 from (0:inf);
    parameter real loop_pole2 = 1e9 from (0:inf);

    real t, dt, dv, vt, nf_t, is_t, unit_r, step_r, top_r, bottom_r;
    real r1, rd, rb, rma, rmb, string_r, below_r, above_r, thevenin_r;
    real vos, y_ratio, a_ratio, b_ratio, buffer_vos;
    real i_0, x_ohms, y_ohms, i_x, i_a, i_b, code, supply_half, on, chopped;

    analog begin
        t = $temperature;
        dt = t - (tnom + `P_CELSIUS0);
        dv = V(VDD, VSS) - vdd_fit;
        vt = $vt;

        // saturation current of one unit, with an emission coefficient that follows temperature
        nf_t = nf + nf1 * dt + nf2 * dt * dt;
        is_t = is0 * pow(t / (tnom + `P_CELSIUS0), xti / nf_t)
               * exp(eg / (nf_t * vt) * (t / (tnom + `P_CELSIUS0) - 1.0));

        unit_r = unit_r0 * (1.0 + unit_tc1 * dt + unit_tc2 * dt * dt);
        step_r = step_r0 * (1.0 + step_tc1 * dt + step_tc2 * dt * dt);
        top_r = top_r0 * (1.0 + top_tc1 * dt + top_tc2 * dt * dt);
        bottom_r = bottom_r0 * (1.0 + bottom_tc1 * dt + bottom_tc2 * dt * dt);
        r1 = r1_scale * r1_units * unit_r;
        rd = rd_scale * rd_units * unit_r;
        rb = rb_scale * rb_units * unit_r;
        rma = rma_scale * rma_units * unit_r;
        rmb = rmb_scale * rmb_units * unit_r;

        // mode pins at CMOS levels; CLK and CDIV only set the chopping rate, which the model averages over
        supply_half = 0.5 * V(VDD, VSS);
        on = V(EN, VSS) > supply_half ? 1.0 : 0.0;
        chopped = V(CHOP, VSS) > supply_half ? 1.0 : 0.0;

        if (chopped > 0.5)
            vos = vos_chop0 + vos_chop1 * dt + vos_chop2 * dt * dt;
        else
            vos = vos0 + vos1 * dt + vos2 * dt * dt + (vos_vdd0 + vos_vdd1 * dt + vos_vdd2 * dt * dt) * dv;
        y_ratio = y_ratio0 + y_ratio1 * dt + y_ratio2 * dt * dt
                  + (y_ratio_vdd0 + y_ratio_vdd1 * dt + y_ratio_vdd2 * dt * dt) * dv;
        a_ratio = a_ratio0 + a_ratio1 * dt + a_ratio2 * dt * dt
                  + (a_ratio_vdd0 + a_ratio_vdd1 * dt + a_ratio_vdd2 * dt * dt) * dv;
        b_ratio = b_ratio0 + b_ratio1 * dt + b_ratio2 * dt * dt
                  + (b_ratio_vdd0 + b_ratio_vdd1 * dt + b_ratio_vdd2 * dt * dt) * dv;
        buffer_vos = buffer_vos0 + buffer_vos1 * dt + buffer_vos2 * dt * dt
                     + (buffer_vos_vdd0 + buffer_vos_vdd1 * dt + buffer_vos_vdd2 * dt * dt) * dv;

        // ptat current: Vbe(X) - Vbe(Y) - I(Y) R1 equals the loop's offset
        i_0 = (nf_t * vt * ln(q2_units / y_ratio) - vos) / (y_ratio * r1);

        // noise at the loop's input: the OTA, r1 and the shot noise of q1 and q2, and the X and Y sources
        // through the impedances they see
        V(ota_noise) <+ white_noise(ota_white, "ota") + flicker_noise(ota_flicker, 1.0, "ota");
        V(core_noise) <+ white_noise(4.0 * `P_K * t * r1 + 4.0 * `P_Q * nf_t * nf_t * vt * vt / abs(i_0), "core");
        x_ohms = nf_t * vt / abs(i_0);
        y_ohms = nf_t * vt / abs(y_ratio * i_0) + r1;
        V(source_noise) <+ white_noise(x_ohms * x_ohms * mirror_x_white, "mirror_x")
                           + flicker_noise(x_ohms * x_ohms * mirror_x_flicker, 1.0, "mirror_x");
        V(source_noise) <+ white_noise(y_ohms * y_ohms * mirror_y_white, "mirror_y")
                           + flicker_noise(y_ohms * y_ohms * mirror_y_flicker, 1.0, "mirror_y");
        V(common_noise) <+ white_noise(mirror_common_white, "mirror_common")
                           + flicker_noise(mirror_common_flicker, 1.0, "mirror_common");

        // The loop's gain and poles act on its noise only, because its gain falls to about one near 100 kHz: it
        // passes only part of the noise at its input and cancels only part of the PBIAS branch's common noise.
        I(loop_drive) <+ V(loop_drive) + ddt(V(loop_drive)) / (`M_TWO_PI * loop_pole1)
                         - loop_gain * (V(ota_noise) + V(core_noise) + V(source_noise)
                                        + y_ratio * r1 * i_0 * V(common_noise) - V(loop_out));
        I(loop_out) <+ V(loop_out) + ddt(V(loop_out)) / (`M_TWO_PI * loop_pole2) - V(loop_drive);
        i_x = i_0 * (1.0 + V(common_noise)) - V(loop_out) / (y_ratio * r1);
        i_a = a_ratio * i_x;
        i_b = b_ratio * i_x;

        // diode arm, middle arm and resistor arm
        I(VSS, a) <+ i_a;
        I(VSS, a) <+ white_noise(mirror_a_white, "mirror_a") + flicker_noise(mirror_a_flicker, 1.0, "mirror_a");
        I(VSS, b) <+ i_b;
        I(VSS, b) <+ white_noise(mirror_b_white, "mirror_b") + flicker_noise(mirror_b_flicker, 1.0, "mirror_b");
        I(a, ae) <+ V(a, ae) / rd + white_noise(4.0 * `P_K * t / rd, "rd");
        I(ae, VSS) <+ is_t * (limexp(V(ae, VSS) / (nf_t * vt)) - 1.0);
        I(ae, VSS) <+ white_noise(2.0 * `P_Q * abs(i_a), "q3");
        I(a, p) <+ V(a, p) / rma + white_noise(4.0 * `P_K * t / rma, "rma");
        I(p, b) <+ V(p, b) / rmb + white_noise(4.0 * `P_K * t / rmb, "rmb");
        I(b, VSS) <+ V(b, VSS) / rb + white_noise(4.0 * `P_K * t / rb, "rb");

        // trim string: the code's tap and the string's load on P
        code = (V(TRIM0, VSS) > supply_half ? 1 : 0) + (V(TRIM1, VSS) > supply_half ? 2 : 0)
               + (V(TRIM2, VSS) > supply_half ? 4 : 0) + (V(TRIM3, VSS) > supply_half ? 8 : 0);
        string_r = bottom_segments * bottom_r + steps * step_r + top_r;
        below_r = bottom_segments * bottom_r + code * step_r;
        above_r = string_r - below_r;
        thevenin_r = below_r * above_r / string_r;
        I(p, VSS) <+ V(p, VSS) / string_r;
        V(tap_open, VSS) <+ V(p, VSS) * below_r / string_r;
        I(tap_open, tap) <+ V(tap_open, tap) / thevenin_r + white_noise(4.0 * `P_K * t / thevenin_r, "string");
        I(tap, VSS) <+ ddt(tap_c * V(tap, VSS));

        // buffer
        V(buffer_noise) <+ white_noise(buffer_white, "buffer") + flicker_noise(buffer_flicker, 1.0, "buffer");
        // off: VREF held at VSS, as the buffer's clamp holds it
        if (on > 0.5)
            V(VREF, VSS) <+ V(tap, VSS) + buffer_vos + V(buffer_noise);
        else
            I(VREF, VSS) <+ V(VREF, VSS) / off_r;
    end
endmodule
