// ----------------------------------------------------------------------
// pheref.va    Behavioural model of the pheref reference
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module pheref_model(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4);
    inout  vdd, vss, vref;
    input  trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4;

    // ---------------------------------------------------------- fit point
    parameter real tnom      = 27;
    parameter real vdd_nom   = 1.8;
    parameter real vref_nom  = 0.5;

    // ---------------------------------------------------------- pnp pair
    parameter real ratio     = 8      from (1:inf);
    parameter real is_unit   = 1e-17  from (0:inf);
    parameter real nf        = 1      from (0.5:2);
    parameter real xti       = 3;
    parameter real eg        = 1.12;
    parameter real rser      = 0;
    parameter real rser_t1   = 0;

    // ---------------------------------------------------------- amplifier input errors
    parameter real vos1      = 0;
    parameter real vos1_t1   = 0;
    parameter real vos1_t2   = 0;
    parameter real vos1_sup  = 0;
    parameter real vos2      = 0;
    parameter real vos2_t1   = 0;
    parameter real vos2_t2   = 0;
    parameter real vos2_sup  = 0;

    // ---------------------------------------------------------- resistors at tnom
    parameter real r1        = 26.9e3  from (0:inf);
    parameter real r2        = 132e3   from (0:inf);
    parameter real rfix      = 194e3   from (0:inf);
    parameter real seg4      = 19.5e3  from (0:inf);
    parameter real seg3      = 9.8e3   from (0:inf);
    parameter real seg2      = 4.9e3   from (0:inf);
    parameter real seg1      = 2.4e3   from (0:inf);
    parameter real seg0      = 1.2e3   from (0:inf);
    parameter real tc1       = 0;
    parameter real tc2       = 0;

    // ---------------------------------------------------------- summing mirror
    parameter real n_ptat    = 0.5;
    parameter real n_t1      = 0;
    parameter real n_t2      = 0;
    parameter real n_sup     = 0;
    parameter real n_out     = 0;
    parameter real m_ctat    = 0.25;
    parameter real m_t1      = 0;
    parameter real m_t2      = 0;
    parameter real m_sup     = 0;
    parameter real m_out     = 0;

    // ---------------------------------------------------------- trim switches at tnom, vdd_nom
    parameter real ron4      = 50      from (0:inf);
    parameter real ron3      = 50      from (0:inf);
    parameter real ron2      = 50      from (0:inf);
    parameter real ron1      = 50      from (0:inf);
    parameter real ron0      = 50      from (0:inf);
    parameter real ron_t1    = 0;
    parameter real ron_t2    = 0;
    parameter real ron_von   = 0.5;
    parameter real vlogic    = 0.02    from (0:inf);

    // ---------------------------------------------------------- mismatch of one sample
    parameter real offset    = 0;
    parameter real tilt      = 0;

    real tk, t0, dt, vt, rscale;
    real i_ptat, i_ctat, i_out, vbe1, dvbe;
    real n_gain, m_gain, supply, rout, rmid, ron_scale;
    real b0, b1, b2, b3, b4;

    // segment with its switch across it, a set bit opens the switch
    analog function real segment;
        input r, ron, bit;
        real  r, ron, bit;
        begin
            segment = bit * r + (1 - bit) * r * ron / (r + ron);
        end
    endfunction

    analog begin
        tk     = $temperature;
        t0     = tnom + `P_CELSIUS0;
        dt     = tk - t0;
        vt     = $vt;
        supply = V(vdd, vss);
        rscale = 1 + tc1 * dt + tc2 * dt * dt;

        // PTAT current, dVBE / R1, less the series drop of the pair
        dvbe   = nf * vt * ln(ratio) + vos1 + vos1_t1 * dt + vos1_t2 * dt * dt
                 + vos1_sup * (supply - vdd_nom);
        i_ptat = dvbe / (r1 * rscale - rser - rser_t1 * dt);

        // VBE of Q1 at that current
        vbe1   = nf * vt * ln(i_ptat / is_unit) - xti * vt * ln(tk / t0)
                 + eg * (1 - tk / t0);

        // CTAT current, VBE / R2
        i_ctat = (vbe1 + vos2 + vos2_t1 * dt + vos2_t2 * dt * dt
                  + vos2_sup * (supply - vdd_nom)) / (r2 * rscale);

        // summing mirror
        n_gain = n_ptat * (1 + n_t1 * dt + n_t2 * dt * dt)
                 * (1 + n_sup * (supply - vdd_nom) + n_out * (V(vref, vss) - vref_nom));
        m_gain = m_ctat * (1 + m_t1 * dt + m_t2 * dt * dt)
                 * (1 + m_sup * (supply - vdd_nom) + m_out * (V(vref, vss) - vref_nom));

        // trim bits from the static pins
        b0 = 0.5 * (1 + tanh((V(trim0, vss) - supply / 2) / vlogic));
        b1 = 0.5 * (1 + tanh((V(trim1, vss) - supply / 2) / vlogic));
        b2 = 0.5 * (1 + tanh((V(trim2, vss) - supply / 2) / vlogic));
        b3 = 0.5 * (1 + tanh((V(trim3, vss) - supply / 2) / vlogic));
        b4 = 0.5 * (1 + tanh((V(trim4, vss) - supply / 2) / vlogic));

        // ROUT(code) with the switch resistance
        ron_scale = (1 + ron_t1 * dt + ron_t2 * dt * dt)
                    * (vdd_nom - ron_von) / max(supply - ron_von, 0.05);
        rout = rscale * rfix
               + segment(rscale * seg4, ron_scale * ron4, b4)
               + segment(rscale * seg3, ron_scale * ron3, b3)
               + segment(rscale * seg2, ron_scale * ron2, b2)
               + segment(rscale * seg1, ron_scale * ron1, b1)
               + segment(rscale * seg0, ron_scale * ron0, b0);

        // one sample's mismatch as an output current, scaled by the trim
        rmid  = rfix + seg4 + segment(seg3, ron3, 0) + segment(seg2, ron2, 0)
                + segment(seg1, ron1, 0) + segment(seg0, ron0, 0);
        i_out = n_gain * i_ptat + m_gain * i_ctat + (offset + tilt * dt) / rmid;

        // output through ROUT
        I(vref, vss) <+ V(vref, vss) / rout - i_out;
    end
endmodule
