// HOUPAD Schmitt trigger, pseudo-differential inverter latch in EKV form

`include "constants.vams"
`include "disciplines.vams"

// Every device is the EKV interpolation
//   I = Is [F((Vp - Vs)/2Ut)^2 - F((Vp - Vd)/2Ut)^2],  F(x) = ln(1 + e^x),  Vp = (Vg - Vt0 + sigma (Vd + Vs))/n
// with voltages taken from the bulk and mirrored for a PMOS. Is = 2 n beta Ut^2 is the specific
// current of all fingers of a device together, and sigma is the drain-induced barrier lowering.
// With sigma = 0 and Vp well below Vs, I = Is e^((Vg - Vt0)/(n Ut)) e^(-Vs/Ut) (1 - e^(-Vds/Ut)),
// the subthreshold law of the reference paper ("0.4-V Ultra-low-voltage Pseudo-differential CMOS
// Schmitt Trigger Based on Digital Inverter", section 3, equations 16 and 17).
//
// Names follow the netlist: pi, ni, nl drive XN from PADI (PMOS, short NMOS, long NMOS), pr, nr, nq
// drive XP from REF, pfn and nfn feed XP back into XN, pfp and nfp feed XN back into XP.
// pa1 and pa2 are the preset switch of the release logic, PADI-gated from VDDG to an inner node
// and from there to XN, with its gate at VDDG while enabled. It leaks about 14 nA into XN at
// ff_hot, under 1 mV on the lower switching point, and is kept so that every device on XN is here.
//
// Switching points in weak inversion, one input inverter and its feedback device (section 3):
//   utp = n Ut ln((sqrt(I_pfn^2 + 4 a b) + I_pfn) / (2 a)),  XN high, pfn on, equation 21
//   ltp = n Ut ln((sqrt(I_nfn^2 + 4 a b) - I_nfn) / (2 a)),  XN low, nfn on, equation 24
//   a = Is_n e^(-Vt_n/(n Ut)),  b = Is_p e^((VDDG - Vt_p)/(n Ut))
//   width = utp - ltp, centred on the matching point of the reference inverter

module houpad_schmitt(padi, ref, xn, xp, vddg, vdd, vss);
    inout padi, ref, xn, xp, vddg, vdd, vss;
    electrical padi, ref, xn, xp, vddg, vdd, vss;
    electrical assist;

    // input inverter
    parameter real is_pi = 1e-7 from (0:inf);
    parameter real vt_pi = 0.4;
    parameter real n_pi = 1.3 from (1:inf);
    parameter real sigma_pi = 0 from [0:0.5);
    parameter real is_ni = 1e-6 from (0:inf);
    parameter real vt_ni = 0.4;
    parameter real n_ni = 1.3 from (1:inf);
    parameter real sigma_ni = 0 from [0:0.5);
    parameter real is_nl = 1e-6 from [0:inf);
    parameter real vt_nl = 0.4;
    parameter real n_nl = 1.3 from (1:inf);
    parameter real sigma_nl = 0 from [0:0.5);

    // reference inverter
    parameter real is_pr = 1e-7 from (0:inf);
    parameter real vt_pr = 0.4;
    parameter real n_pr = 1.3 from (1:inf);
    parameter real sigma_pr = 0 from [0:0.5);
    parameter real is_nr = 1e-6 from (0:inf);
    parameter real vt_nr = 0.4;
    parameter real n_nr = 1.3 from (1:inf);
    parameter real sigma_nr = 0 from [0:0.5);
    parameter real is_nq = 1e-6 from [0:inf);
    parameter real vt_nq = 0.4;
    parameter real n_nq = 1.3 from (1:inf);
    parameter real sigma_nq = 0 from [0:0.5);

    // feedback into XN
    parameter real is_pfn = 1e-8 from (0:inf);
    parameter real vt_pfn = 0.4;
    parameter real n_pfn = 1.3 from (1:inf);
    parameter real sigma_pfn = 0 from [0:0.5);
    parameter real is_nfn = 1e-6 from (0:inf);
    parameter real vt_nfn = 0.4;
    parameter real n_nfn = 1.3 from (1:inf);
    parameter real sigma_nfn = 0 from [0:0.5);

    // feedback into XP
    parameter real is_pfp = 1e-8 from (0:inf);
    parameter real vt_pfp = 0.4;
    parameter real n_pfp = 1.3 from (1:inf);
    parameter real sigma_pfp = 0 from [0:0.5);
    parameter real is_nfp = 1e-6 from (0:inf);
    parameter real vt_nfp = 0.4;
    parameter real n_nfp = 1.3 from (1:inf);
    parameter real sigma_nfp = 0 from [0:0.5);

    // preset switch, off while enabled
    parameter real is_pa1 = 1e-7 from [0:inf);
    parameter real vt_pa1 = 0.4;
    parameter real n_pa1 = 1.3 from (1:inf);
    parameter real sigma_pa1 = 0 from [0:0.5);
    parameter real is_pa2 = 1e-7 from [0:inf);
    parameter real vt_pa2 = 0.4;
    parameter real n_pa2 = 1.3 from (1:inf);
    parameter real sigma_pa2 = 0 from [0:0.5);

    // The inner node of the preset switch has two junctions on the VDD well, and the
    // simulator puts its gmin across each, so the model does the same to keep the node defined
    // when both devices are off.
    parameter real g_assist = 2e-12 from [0:inf);

    // node capacitances to VSS
    parameter real c_xn = 50e-15 from [0:inf);
    parameter real c_xp = 200e-15 from [0:inf);

    real ut;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else if (x < -30)
                softplus = exp(x);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // drain current of an EKV device from its bulk-referred gate, source and drain voltages
    analog function real ekv;
        input vg, vs, vd, is, vt, n, sigma, ut;
        real vg, vs, vd, is, vt, n, sigma, ut;
        real vp, forward, reverse;
        begin
            vp = (vg - vt + sigma * (vd + vs)) / n;
            forward = softplus((vp - vs) / (2 * ut));
            reverse = softplus((vp - vd) / (2 * ut));
            ekv = is * (forward * forward - reverse * reverse);
        end
    endfunction

    analog begin
        ut = $vt;

        // input inverter, PADI to XN
        I(vddg, xn) <+ ekv(V(vdd, padi), V(vdd, vddg), V(vdd, xn), is_pi, vt_pi, n_pi, sigma_pi, ut);
        I(xn, vss) <+ ekv(V(padi, vss), 0, V(xn, vss), is_ni, vt_ni, n_ni, sigma_ni, ut);
        I(xn, vss) <+ ekv(V(padi, vss), 0, V(xn, vss), is_nl, vt_nl, n_nl, sigma_nl, ut);

        // reference inverter, REF to XP
        I(vddg, xp) <+ ekv(V(vdd, ref), V(vdd, vddg), V(vdd, xp), is_pr, vt_pr, n_pr, sigma_pr, ut);
        I(xp, vss) <+ ekv(V(ref, vss), 0, V(xp, vss), is_nr, vt_nr, n_nr, sigma_nr, ut);
        I(xp, vss) <+ ekv(V(ref, vss), 0, V(xp, vss), is_nq, vt_nq, n_nq, sigma_nq, ut);

        // feedback into XN
        I(vddg, xn) <+ ekv(V(vdd, xp), V(vdd, vddg), V(vdd, xn), is_pfn, vt_pfn, n_pfn, sigma_pfn, ut);
        I(xn, vss) <+ ekv(V(xp, vss), 0, V(xn, vss), is_nfn, vt_nfn, n_nfn, sigma_nfn, ut);

        // feedback into XP
        I(vddg, xp) <+ ekv(V(vdd, xn), V(vdd, vddg), V(vdd, xp), is_pfp, vt_pfp, n_pfp, sigma_pfp, ut);
        I(xp, vss) <+ ekv(V(xn, vss), 0, V(xp, vss), is_nfp, vt_nfp, n_nfp, sigma_nfp, ut);

        // preset switch
        I(vddg, assist) <+ ekv(V(vdd, padi), V(vdd, vddg), V(vdd, assist), is_pa1, vt_pa1, n_pa1, sigma_pa1, ut);
        I(assist, xn) <+ ekv(V(vdd, vddg), V(vdd, assist), V(vdd, xn), is_pa2, vt_pa2, n_pa2, sigma_pa2, ut);

        I(assist, vdd) <+ g_assist * V(assist, vdd);

        // node charge
        I(xn, vss) <+ c_xn * ddt(V(xn, vss));
        I(xp, vss) <+ c_xp * ddt(V(xp, vss));
    end
endmodule
