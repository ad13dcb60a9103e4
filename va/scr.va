// ----------------------------------------------------------------------------
// scr.va    pnpn core of the low-voltage-triggered SCRs
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module scr_core(a, nw, pb, k);
    inout a, nw, pb, k;
    electrical a, nw, pb, k;

    // blocking junction breakdown
    parameter real bv     = 11.0;
    parameter real vbd    = 0.15;
    parameter real ibd    = 1e-6;
    parameter real tcbv   = 6e-4;

    // transport
    parameter real isp    = 1e-16;
    parameter real isn    = 1e-16;
    parameter real nf     = 1.0;
    parameter real tnom   = 27.0;
    parameter real xti    = 3.0;
    parameter real eg     = 1.12;

    // multiplication
    parameter real bvm    = 11.0;
    parameter real mexp   = 3.0;
    parameter real mmax   = 50.0;

    parameter real gmin   = 1e-12;

    real vt, tratio, bvt, bvmt, isp_t, isn_t, vj, x, mult, itp, itn, ibr, arg;

    analog begin
        vt     = `P_K * $temperature / `P_Q;
        tratio = $temperature / (tnom + `P_CELSIUS0);
        bvt    = bv  * (1.0 + tcbv * ($temperature - tnom - `P_CELSIUS0));
        bvmt   = bvm * (1.0 + tcbv * ($temperature - tnom - `P_CELSIUS0));
        isp_t  = isp * pow(tratio, xti / nf) * limexp((tratio - 1.0) * eg / (nf * vt));
        isn_t  = isn * pow(tratio, xti / nf) * limexp((tratio - 1.0) * eg / (nf * vt));

        // transport currents of the pnp (a to pb) and npn (nw to k)
        itp = isp_t * (limexp(V(a, nw) / (nf * vt)) - 1.0);
        itn = isn_t * (limexp(V(pb, k) / (nf * vt)) - 1.0);

        // smooth multiplication factor at the n-well/p-base junction
        vj   = V(nw, pb);
        x    = pow(0.5 * (vj + sqrt(vj * vj + 1e-4)) / bvmt, mexp);
        mult = 1.0 + x / (1.0 / (1.0 - 1.0 / mmax) - x + 0.02 * ln(1.0 + limexp((x - 1.0) / 0.02)));

        // breakdown current that does not rest on leakage
        arg = (vj - bvt) / vbd;
        ibr = ibd * limexp(arg);

        I(a, pb)  <+ itp;
        I(nw, k)  <+ itn;
        I(nw, pb) <+ (mult - 1.0) * (itp + itn) + ibr;

        I(a, nw)  <+ gmin * V(a, nw);
        I(nw, pb) <+ gmin * V(nw, pb);
        I(pb, k)  <+ gmin * V(pb, k);
    end
endmodule
