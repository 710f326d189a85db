// ---------------------------------------------------------------------------
// elvon_lna.va   behavioural model of the ELVON wideband LNA
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module elvon_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical d1, d3, x1, x2, x3;
    branch (rfin) source_branch;
    branch (d1)   load1_branch;
    branch (d3)   load2_branch;

    // input match, fitted to the input admittance
    parameter real gin  = 25m   from (0:inf);
    parameter real cin  = 100f  from [0:inf);
    parameter real rls  = 10    from [0:inf);
    parameter real lin  = 7n    from (0:inf);
    parameter real gds1 = 1m    from [0:inf);

    // stage 1, common gate, tuned low
    parameter real gm1  = 30m;
    parameter real tau1 = 0     from [0:inf);
    parameter real g1   = 3m    from [0:inf);
    parameter real c1   = 150f  from [0:inf);
    parameter real r1   = 80    from [0:inf);
    parameter real l1   = 18n   from (0:inf);
    parameter real a1   = 0;
    parameter real b1   = 0;
    parameter real s1   = 100   from (0:inf);

    // stage 2, cascode, tuned high
    parameter real gm2  = -10m;
    parameter real tau2 = 0     from [0:inf);
    parameter real g2   = 1m    from [0:inf);
    parameter real c2   = 200f  from [0:inf);
    parameter real r2   = 80    from [0:inf);
    parameter real l2   = 4n    from (0:inf);
    parameter real a2   = 0;
    parameter real b2   = 0;
    parameter real s2   = 100   from (0:inf);

    // follower into the mixer input
    parameter real gm3  = 20m;
    parameter real tau3 = 0     from [0:inf);
    parameter real go3  = 25m   from (0:inf);
    parameter real co3  = 0     from [0:inf);
    parameter real a3   = 0;
    parameter real b3   = 0;
    parameter real s3   = 100   from (0:inf);

    // white noise current densities, A^2/Hz
    parameter real nin  = 0     from [0:inf);
    parameter real nd1  = 0     from [0:inf);
    parameter real nd3  = 0     from [0:inf);
    parameter real nout = 0     from [0:inf);

    // Conductive characteristic with the cubic a and the saturation s of
    // the stage's internal node. The inner part carries a less the cubic
    // that the outer s tanh(./s) adds, so the whole keeps a for a small
    // signal and saturates at s. An inner cubic under zero is a tanh, over
    // zero an expansion that returns to the small-signal slope.
    analog function real conductive;
        input v, a, s;
        real v, a, s, inner_cubic, limit, inner;
        begin
            inner_cubic = a + 1.0 / (3.0 * s * s);
            if (inner_cubic < 0) begin
                limit = 1.0 / sqrt(-3.0 * inner_cubic);
                inner = limit * tanh(v / limit);
            end else begin
                inner = (v + inner_cubic * v * v * v)
                        / sqrt(1.0 + inner_cubic * inner_cubic * v * v * v * v);
            end
            conductive = s * tanh(inner / s);
        end
    endfunction

    // The reactive cubic is a charge gm b v^3 / (2 pi ffit), so the cubic
    // of a stage at ffit is a + jb. It is limited where a cubic of that size
    // would have compressed the stage.
    analog function real reactive;
        input v, a, b;
        real v, a, b, limit, bounded, size;
        begin
            size = sqrt(a * a + b * b);
            if (size > 0) begin
                limit = 1.0 / sqrt(3.0 * size);
                bounded = limit * tanh(v / limit);
            end else begin
                bounded = v;
            end
            reactive = bounded * bounded * bounded;
        end
    endfunction

    // frequency at which the reactive cubics were fitted
    parameter real ffit = 4G    from (0:inf);

    real w;

    analog begin
        w = `M_TWO_PI * ffit;

        // input match and the feedback of D1 through gds
        I(rfin) <+ gin * V(rfin) + cin * ddt(V(rfin)) - gds1 * V(d1);
        V(source_branch) <+ rls * I(source_branch) + lin * ddt(I(source_branch));

        // stage 1
        I(x1) <+ V(x1) - V(rfin) + tau1 * ddt(V(x1));
        I(d1) <+ -gm1 * conductive(V(x1), a1, s1) - ddt(gm1 / w * b1 * reactive(V(x1), a1, b1));
        I(d1) <+ g1 * V(d1) + c1 * ddt(V(d1));
        V(load1_branch) <+ r1 * I(load1_branch) + l1 * ddt(I(load1_branch));

        // stage 2
        I(x2) <+ V(x2) - V(d1) + tau2 * ddt(V(x2));
        I(d3) <+ -gm2 * conductive(V(x2), a2, s2) - ddt(gm2 / w * b2 * reactive(V(x2), a2, b2));
        I(d3) <+ g2 * V(d3) + c2 * ddt(V(d3));
        V(load2_branch) <+ r2 * I(load2_branch) + l2 * ddt(I(load2_branch));

        // follower
        I(x3) <+ V(x3) - V(d3) + tau3 * ddt(V(x3));
        I(rfout) <+ -gm3 * conductive(V(x3), a3, s3) - ddt(gm3 / w * b3 * reactive(V(x3), a3, b3));
        I(rfout) <+ go3 * V(rfout) + co3 * ddt(V(rfout));

        // noise
        I(rfin)  <+ white_noise(nin, "input");
        I(d1)    <+ white_noise(nd1, "stage1");
        I(d3)    <+ white_noise(nd3, "stage2");
        I(rfout) <+ white_noise(nout, "follower");
    end
endmodule
