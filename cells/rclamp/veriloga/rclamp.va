// rclamp_beh -- behavioural view of the RC-triggered rail clamp (cells/rclamp), one model
// for every detector variant (MIM, MOS gate, drawn MOM): only the parameters differ.
// Compiled by OpenVAF to .osdi and run in ngspice; its parameters are fitted per cell and
// corner by `usrail calibrate rclamp` from transistor sweeps of the extracted netlist
// (params/CELL/CORNER.spice holds the .model card and the drop-in subcircuit).
//
// Terminals: VDD, VSS (the cell's ports) and VG, the discharge gate, brought out so a
// bench can watch it (the transistor benches probe v(xdut.vg)): the drop-in subcircuit
// keeps it internal. Nothing else should load it.
//
// OpenVAF compiles event constructs but does not honour them: every state here is the
// charge of a node (ddt), every switch a smooth function (tanh, softplus).
//
// What each block stands for (the transistor netlist, cells/rclamp/netlist/rclamp.spice):
//   leakage   every off device between the rails in standby: subthreshold current that
//             grows with V by drain-induced barrier lowering, exponential in temperature
//   detector  XR (rdet) into the detector capacitor (cdet, and its C-V for the MOS gate:
//             cdet_low at VX = 0, cdet above), its load included (inv1's and XPF's gates)
//   rail C    the junctions and wiring between the rails: a graded-junction C-V
//   inv1      A = VDD while VX is below vtrip * VDD + vtrip0 (its switching point), else
//             0; its ground rises by rtrip per ampere of the discharge current (the VSS
//             wiring the chain shares with the 480 fingers)
//   inv2      B falls through XN2 (strong) when A is high, rises through the weak XP2
//             into XCB and B's wiring (the turn-off delay); every driver of the chain is
//             a fitted law, exponential below its threshold (a power-up is decided there)
//   inv3, XPF VG is pulled up by XP3 (gate B) and by the fast path XPF (gate VX), pulled
//             down by XN3 (gate B) and the bleed XNB (diode-connected)
//   gate      the fingers' gates behind rg from VG, where the drivers connect; cg(V) to
//             VSS, cgd to the drains
//   XMD       the discharge device: an alpha-power law in the gate overdrive (exponential
//             below threshold, width wd; DIBL), saturating in the drain voltage, behind
//             the wiring resistance rwire
`include "disciplines.vams"
`include "constants.vams"

module rclamp_beh(VDD, VSS, VG);
    inout VDD, VSS, VG;
    electrical VDD, VSS, VG;
    // VX: the detector node; B: the chain's middle node; G: the discharge device's gates,
    // behind the gate wiring from VG, where the drivers connect; D: the discharge drains
    // behind the wiring
    electrical VX, B, G, D;

    // ---- standby leakage -------------------------------------------------------------
    parameter real ileak = 1e-10 from [0:inf);       // A, at vref and tref
    parameter real vref = 1.2 from (0:inf);          // V, where ileak is given
    parameter real vdibl = 1.0 from (0:inf);         // V per e-fold of leakage with V
    parameter real tref = 27;                        // C, the temperature ileak holds at
    parameter real tcleak = 0.05;                    // 1/K, d ln(ileak) / dT
    // ---- detector ----------------------------------------------------------------------
    parameter real rdet = 1e5 from (0:inf);          // Ohm
    parameter real cdet = 2e-12 from (0:inf);        // F, at VX well above vcdet
    parameter real cdet_low = 2e-12 from (0:inf);    // F, at VX = 0 (MOS gate depleted)
    parameter real vcdet = 0.5;                      // V, middle of the C-V step
    parameter real wcdet = 0.1 from (0:inf);         // V, width of the C-V step
    // ---- rail capacitance: c0 + cj / (1 + V/pj)^mj -------------------------------------
    parameter real crail0 = 1e-12 from [0:inf);      // F, voltage-independent part
    parameter real crailj = 2e-12 from [0:inf);      // F, junction part at 0 V
    parameter real pj = 0.8 from (0:inf);            // V, built-in potential
    parameter real mj = 0.4 from [0:0.95];           // grading
    // ---- trigger chain: each driver k * ov^a * tanh(Vds / (vs + vs1 * ov)), ov = softplus(Vgs - vt)
    // of width w: exponential below threshold (a / w per V), alpha-power above
    parameter real vtrip = 0.4 from (0:1);           // inv1 switches at VX = vtrip * VDD + vtrip0
    parameter real vtrip0 = 0.0;                     // V
    parameter real vsw = 0.03 from (0:inf);          // V, width of inv1's switch
    // inv1's ground rises with the discharge current (the VSS wiring the 480 fingers'
    // current shares with the chain): VX must climb that much higher to release it
    parameter real rtrip = 0.0 from [0:inf);         // V per A of discharge current
    parameter real von = 0.03 from (0:inf);          // V, softness of the bleed's threshold
    // XPF: VDD -> VG, gate VX (the fast path)
    parameter real kpf = 1e-2 from [0:inf);
    parameter real vtpf = 0.6;
    parameter real wpf = 0.03 from (0:inf);
    parameter real apf = 1.5 from (0:3];
    parameter real vspf = 0.3 from (0:inf);
    parameter real vs1pf = 0.5 from [0:inf);
    // XP3: VDD -> VG, gate B
    parameter real kp3 = 1e-2 from [0:inf);
    parameter real vtp3 = 0.6;
    parameter real wp3 = 0.03 from (0:inf);
    parameter real ap3 = 1.5 from (0:3];
    parameter real vsp3 = 0.3 from (0:inf);
    parameter real vs1p3 = 0.5 from [0:inf);
    // XN3: VG -> VSS, gate B
    parameter real kn3 = 1e-5 from [0:inf);
    parameter real vtn3 = 0.5;
    parameter real wn3 = 0.03 from (0:inf);
    parameter real an3 = 1.5 from (0:3];
    parameter real vsn3 = 0.1 from (0:inf);
    parameter real vs1n3 = 0.5 from [0:inf);
    // XNB: VG -> VSS, gate VG (the bleed)
    parameter real kbl = 1e-5 from [0:inf);
    parameter real vtbl = 0.5;
    parameter real abl = 2.0 from (0:3];
    // XN2: B -> VSS, gate A
    parameter real kn2 = 1e-3 from [0:inf);
    parameter real vtn2 = 0.5;
    parameter real wn2 = 0.03 from (0:inf);
    parameter real an2 = 1.5 from (0:3];
    parameter real vsn2 = 0.1 from (0:inf);
    parameter real vs1n2 = 0.5 from [0:inf);
    // XP2: VDD -> B, gate A (weak: the turn-off delay)
    parameter real kp2 = 1e-6 from [0:inf);
    parameter real vtp2 = 0.8;
    parameter real wp2 = 0.03 from (0:inf);
    parameter real ap2 = 2.0 from (0:3];
    parameter real vsp2 = 0.1 from (0:inf);
    parameter real vs1p2 = 0.5 from [0:inf);
    // B's capacitance: to VDD (XCB and overlaps) and to VSS (wiring, gates)
    parameter real cbd = 60e-15 from [0:inf);
    parameter real cbs = 150e-15 from [0:inf);
    // ---- discharge gate and device --------------------------------------------------------
    // gate to VSS with its C-V (cg_low at VG = 0, cg above vcg), gate to drain (Miller)
    parameter real cg = 5e-12 from (0:inf);
    parameter real cg_low = 3e-12 from (0:inf);
    parameter real vcg = 0.5;
    parameter real wcg = 0.1 from (0:inf);
    parameter real cgd = 0.5e-12 from [0:inf);
    // the gate's distribution from the drivers to 480 fingers, as one resistance
    parameter real rg = 1.0 from (0:inf);            // Ohm
    parameter real kd = 0.5 from [0:inf);            // A/V^alpha
    parameter real vtd = 0.5;                        // V, discharge threshold
    parameter real wd = 0.03 from (0:inf);           // V, its subthreshold width
    parameter real alpha = 1.3 from (0:3];           // velocity-saturation exponent
    parameter real vdsat0 = 0.2 from (0:inf);        // V, drain saturation at threshold
    parameter real vdsat1 = 0.5 from [0:inf);        // drain saturation per V of overdrive
    parameter real lambda = 0.05 from [0:inf);       // 1/V, output conductance
    parameter real dibl = 0.0 from [0:inf);          // V of threshold lowered per V of drain
    parameter real rwire = 0.1 from (0:inf);         // Ohm, port to discharge drains and sources
    // the inner nodes' floor to VSS, as ngspice's gmin on a transistor node: the operating
    // point has a solution with every device off (it adds 1.2 fA at B in standby)
    parameter real gfloor = 1e-15 from (0:inf);      // S

    real v, vt, tk, ileak_t, vx, vb, vg, vgi, vd, ov, ov0, vdsat, a, id, vsc;

    // softplus: a smooth max(x, 0) of width w, exact at both ends
    analog function real sp;
        input x, w;
        real x, w;
        begin
            if (x / w > 40.0)
                sp = x;
            else if (x / w < -40.0)
                sp = w * exp(x / w);
            else
                sp = w * ln(1.0 + exp(x / w));
        end
    endfunction

    // a driver: k * (ov^a - ov0^a) * tanh(Vds / (vs + vs1 ov)), ov = softplus(Vgs - vt) of
    // width w: exponential below threshold, alpha-power above, saturating at a drain
    // voltage that grows with the overdrive, odd in Vds; 0 at Vgs = 0, where the device's
    // off current belongs to the leakage term
    analog function real drv;
        input k, vth, ex, vs, vs1, vgs, vds, w;
        real k, vth, ex, vs, vs1, vgs, vds, w, ov, ov0;
        begin
            ov = sp(vgs - vth, w);
            ov0 = sp(-vth, w);
            drv = k * (pow(ov, ex) - pow(ov0, ex)) * tanh(vds / (vs + vs1 * ov));
        end
    endfunction

    // charge of the graded junction c / (1 + V/p)^m, linear below -p/2 (forward bias)
    analog function real qj;
        input x, c, p, m;
        real x, c, p, m, xl, ql;
        begin
            xl = -0.5 * p;
            if (x > xl)
                qj = c * p / (1.0 - m) * (1.0 - pow(1.0 + x / p, 1.0 - m));
            else begin
                ql = c * p / (1.0 - m) * (1.0 - pow(1.0 + xl / p, 1.0 - m));
                qj = ql + c * pow(1.0 + xl / p, -m) * (x - xl);
            end
            qj = -qj;
        end
    endfunction

    analog begin
        v = V(VDD, VSS);
        vx = V(VX, VSS);
        vb = V(B, VSS);
        vg = V(VG, VSS);
        vgi = V(G, VSS);
        vd = V(D, VSS);
        tk = $temperature;
        vt = `P_K * tk / `P_Q;

        // standby leakage, 0 at V = 0, odd in V
        ileak_t = ileak * exp(tcleak * (tk - `P_CELSIUS0 - tref));
        I(VDD, VSS) <+ ileak_t * exp((v - vref) / vdibl) * (1.0 - exp(-v / vt))
                       / (1.0 - exp(-vref / vt));

        // rail capacitance
        I(VDD, VSS) <+ ddt(crail0 * v + qj(v, crailj, pj, mj));

        // detector: R from the rail, C (with its C-V) to VSS
        I(VDD, VX) <+ V(VDD, VX) / rdet;
        I(VX, VSS) <+ ddt(cdet_low * vx + (cdet - cdet_low) * sp(vx - vcdet, wcdet));

        // the discharge device's current, behind the wiring; 0 at VG = 0, where its off
        // current belongs to the leakage term
        ov = sp(vgi - vtd + dibl * vd, wd);
        ov0 = sp(-vtd + dibl * vd, wd);
        vdsat = vdsat0 + vdsat1 * ov;
        id = kd * (pow(ov, alpha) - pow(ov0, alpha)) * tanh(vd / vdsat) * (1.0 + lambda * vd);

        // inv1: a = 1 while VX is below its switching point (A = a * VDD); its ground
        // sits vsc above VSS while the discharge device conducts
        vsc = rtrip * id;
        a = 0.5 * (1.0 + tanh((vtrip * (v - vsc) + vtrip0 - (vx - vsc)) / vsw));
        // inv2: XN2 (gate A) pulls B down, the weak XP2 (gate A) charges it; B's charge
        I(B, VSS) <+ drv(kn2, vtn2, an2, vsn2, vs1n2, a * v, vb, wn2);
        I(VDD, B) <+ drv(kp2, vtp2, ap2, vsp2, vs1p2, (1.0 - a) * v, v - vb, wp2);
        I(VDD, B) <+ ddt(cbd * V(VDD, B));
        I(B, VSS) <+ ddt(cbs * vb);
        I(B, VSS) <+ gfloor * vb;
        I(VG, VSS) <+ gfloor * vg;

        // inv3 and the fast path: pull-ups XP3 (gate B) and XPF (gate VX) into VG,
        // pull-downs XN3 (gate B) and the bleed XNB (gate and drain VG)
        I(VDD, VG) <+ drv(kp3, vtp3, ap3, vsp3, vs1p3, v - vb, v - vg, wp3)
                    + drv(kpf, vtpf, apf, vspf, vs1pf, v - vx, v - vg, wpf);
        I(VG, VSS) <+ drv(kn3, vtn3, an3, vsn3, vs1n3, vb, vg, wn3)
                    + kbl * (pow(sp(vg - vtbl, von), abl) - pow(sp(-vtbl, von), abl));

        // discharge gate charge
        I(VG, G) <+ V(VG, G) / rg;
        I(G, VSS) <+ ddt(cg_low * vgi + (cg - cg_low) * sp(vgi - vcg, wcg));
        I(G, D) <+ ddt(cgd * V(G, D));

        // discharge device behind the wiring
        I(VDD, D) <+ V(VDD, D) / rwire;
        I(D, VSS) <+ id;
    end
endmodule
