// ----------------------------------------------------------------------------
// scr.va    pnpn core of the low-voltage-triggered SCRs
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module scr_core(a, nw, pb, k);
    inout a, nw, pb, k;
    electrical a, nw, pb, k;

    // ------------------------------------------------------------ layout
    // Base widths are the two parts of the anode-to-cathode spacing, split
    // at the n-well edge.
    (*type="instance"*) parameter real width = 30.0 from (0:inf);
    (*type="instance"*) parameter real wnw   = 5.6  from (0:inf);
    (*type="instance"*) parameter real wpb   = 7.5  from (0:inf);

    // ------------------------------------------------------------ breakdown
    parameter real bv     = 9.8     from (0:inf);
    parameter real tcbv   = 4.2e-4;
    parameter real vbd    = 0.08    from (0:inf);
    parameter real jbd    = 3.3e-5  from (0:inf);

    // ------------------------------------------------------------ transport
    parameter real jsp    = 1.2e-16 from (0:inf);
    parameter real jsn    = 1.2e-16 from (0:inf);
    parameter real lhole  = 3.0     from (0:inf);
    parameter real lelec  = 4.0     from (0:inf);
    parameter real xti    = 3.0;
    parameter real eg     = 1.12    from (0:inf);
    parameter real tnom   = 27.0;
    parameter real tfp    = 0.2e-9  from [0:inf);
    parameter real tfn    = 0.2e-9  from [0:inf);

    // ------------------------------------------------------------ multiplication
    parameter real bvm    = 2.0     from (0:inf);
    parameter real tcm    = 2.1e-3;
    parameter real mexp   = 20.0    from (0:inf);
    parameter real mmax   = 50.0    from (1:inf);
    parameter real xsoft  = 0.02    from (0:inf);

    parameter real gmin   = 1e-12   from [0:inf);

    // ------------------------------------------------------------ operating point
    (*desc="anode-side emitter injection current", units="A"*)    real i_anode;
    (*desc="cathode-side emitter injection current", units="A"*)  real i_cathode;

    real vt, tdelta, tratio, bvt, bvmt, isp, isn, alphap, alphan;
    real iep, ien, vj, vjp, x, xmax, z, xs, mult, ibr;
    real veb, vbe, vcritp, vcritn, vcritj;

    analog begin
        // ---------------------------------------------------- temperature
        vt     = `P_K * $temperature / `P_Q;
        tdelta = $temperature - tnom - `P_CELSIUS0;
        tratio = $temperature / (tnom + `P_CELSIUS0);
        bvt    = bv  * (1.0 + tcbv * tdelta);
        bvmt   = bvm * (1.0 + tcm * tdelta);
        isp    = width * jsp * pow(tratio, xti) * limexp((tratio - 1.0) * eg / vt);
        isn    = width * jsn * pow(tratio, xti) * limexp((tratio - 1.0) * eg / vt);

        // ---------------------------------------------------- base transport
        // alphap + alphan must stay below one, so that conduction is held
        // by multiplication and not by the loop gain alone.
        alphap = 1.0 / cosh(wnw / lhole);
        alphan = 1.0 / cosh(wpb / lelec);

        // ---------------------------------------------------- junction limiting
        // pnjlim on all three junctions keeps Newton from overshooting
        // through the snapback.
        vcritp = vt * ln(vt / (`M_SQRT2 * isp));
        vcritn = vt * ln(vt / (`M_SQRT2 * isn));
        vcritj = bvt + vbd * ln(vbd / (`M_SQRT2 * width * jbd));
        veb    = $limit(V(a, nw), "pnjlim", vt, vcritp);
        vbe    = $limit(V(pb, k), "pnjlim", vt, vcritn);
        vj     = $limit(V(nw, pb), "pnjlim", vbd, vcritj);

        // ---------------------------------------------------- emitter injection
        iep = isp * (limexp(veb / vt) - 1.0);
        ien = isn * (limexp(vbe / vt) - 1.0);
        i_anode   = iep;
        i_cathode = ien;

        // ---------------------------------------------------- multiplication
        // Miller law held below mmax by a smooth minimum, so M stays finite
        // at any bias. bvm is the on-state scale, not the static breakdown.
        // M reaches 1/(alphap + alphan) near 0.92 bvm, which with the two
        // emitter drops sets the least on-voltage. tcm offsets their -2 mV/K.
        vjp  = 0.5 * (vj + sqrt(vj * vj + 1e-4));
        x    = pow(vjp / bvmt, mexp);
        xmax = 1.0 - 1.0 / mmax;
        z    = (x - xmax) / xsoft;
        if (z > 0.0)
            xs = xmax - xsoft * ln(1.0 + exp(-z));
        else
            xs = x - xsoft * ln(1.0 + exp(z));
        mult = 1.0 / (1.0 - xs);

        // ---------------------------------------------------- breakdown
        ibr = width * jbd * limexp((vj - bvt) / vbd);

        // ---------------------------------------------------- branches
        I(a, pb)  <+ alphap * iep;
        I(a, nw)  <+ (1.0 - alphap) * iep;
        I(nw, k)  <+ alphan * ien;
        I(pb, k)  <+ (1.0 - alphan) * ien;
        I(nw, pb) <+ (mult - 1.0) * (alphap * iep + alphan * ien) + ibr;

        // ---------------------------------------------------- stored base charge
        I(a, nw)  <+ ddt(tfp * iep);
        I(pb, k)  <+ ddt(tfn * ien);

        // ---------------------------------------------------- inner-node floor
        I(a, nw)  <+ gmin * V(a, nw);
        I(nw, pb) <+ gmin * V(nw, pb);
        I(pb, k)  <+ gmin * V(pb, k);
    end
endmodule
