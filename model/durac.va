// durac: behavioural model of the Durac bias-current reference macro (IHP SG13G2, 3.3 V).
// Ports as durac_top. IOUT = (I_P + SLOPE/64 I_C) (128 + LEVEL)/256, with the test copies on
// ITEST. Continuous-time only. Coefficients come from block simulations (the model bench);
// the defaults are the ideal design values.

`include "constants.vams"
`include "disciplines.vams"

module durac(VDD, VSS, IOUT, ITEST, SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4, SLOPE5, SLOPE6,
             LEVEL0, LEVEL1, LEVEL2, LEVEL3, LEVEL4, LEVEL5, LEVEL6, LEVEL7,
             TEST_EN, TEST_SEL1, TEST_SEL0);

inout VDD, VSS, IOUT, ITEST;
input SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4, SLOPE5, SLOPE6;
input LEVEL0, LEVEL1, LEVEL2, LEVEL3, LEVEL4, LEVEL5, LEVEL6, LEVEL7;
input TEST_EN, TEST_SEL1, TEST_SEL0;
electrical VDD, VSS, IOUT, ITEST;
electrical SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4, SLOPE5, SLOPE6;
electrical LEVEL0, LEVEL1, LEVEL2, LEVEL3, LEVEL4, LEVEL5, LEVEL6, LEVEL7;
electrical TEST_EN, TEST_SEL1, TEST_SEL0;

// PTAT current on ISUM (the slope mirror's PTAT copy): I_P = ip0 (1 + ip1 dt + ... + ip4 dt^4)
parameter real ip0 = 4e-6;        // A      I_P at 27 C
parameter real ip1 = 0;           // 1/K    first-order coefficient
parameter real ip2 = 0;           // 1/K^2
parameter real ip3 = 0;           // 1/K^3
parameter real ip4 = 0;           // 1/K^4
// CTAT current that SLOPE = 64 adds to ISUM: I_C = ic0 (1 + ic1 dt + ... + ic4 dt^4)
parameter real ic0 = 6e-6;        // A      I_C at 27 C
parameter real ic1 = 0;           // 1/K
parameter real ic2 = 0;           // 1/K^2
parameter real ic3 = 0;           // 1/K^3
parameter real ic4 = 0;           // 1/K^4
// Slope mirror: share of I_C switched by bit SLOPEk
parameter real sw0 = 0.015625;    // 1      bit 0, ideally 1/64
parameter real sw1 = 0.03125;     // 1      bit 1, 2/64
parameter real sw2 = 0.0625;      // 1      bit 2, 4/64
parameter real sw3 = 0.125;       // 1      bit 3, 8/64
parameter real sw4 = 0.25;        // 1      bit 4, 16/64
parameter real sw5 = 0.5;         // 1      bit 5, 32/64
parameter real sw6 = 1.0;         // 1      bit 6, 64/64
// Level mirror: gain of the fixed half and of bit LEVELk, and its drift
parameter real lg0 = 0.5;         // 1      fixed array, ideally 128/256
parameter real lw0 = 0.00390625;  // 1      bit 0, 1/256
parameter real lw1 = 0.0078125;   // 1      bit 1, 2/256
parameter real lw2 = 0.015625;    // 1      bit 2, 4/256
parameter real lw3 = 0.03125;     // 1      bit 3, 8/256
parameter real lw4 = 0.0625;      // 1      bit 4, 16/256
parameter real lw5 = 0.125;       // 1      bit 5, 32/256
parameter real lw6 = 0.25;        // 1      bit 6, 64/256
parameter real lw7 = 0.5;         // 1      bit 7, 128/256
parameter real lt1 = 0;           // 1/K    gain drift, first order
parameter real lt2 = 0;           // 1/K^2  gain drift, second order
// Test copies: ratio of the ITEST copy to I_P (r_P) and to I_C (r_C), and of the steered array
parameter real rp0 = 1;           // 1      PTAT copy ratio at 27 C
parameter real rp1 = 0;           // 1/K
parameter real rp2 = 0;           // 1/K^2
parameter real rc0 = 1;           // 1      CTAT copy ratio at 27 C
parameter real rc1 = 0;           // 1/K
parameter real rc2 = 0;           // 1/K^2
parameter real ro0 = 1;           // 1      array on ITEST against the array on IOUT
// Supply, pins, compliance
parameter real kv = 0;            // 1/V    output change per volt of VDD
parameter real vnom = 3.3;        // V      supply at which kv is zero
parameter real idd0 = 70e-6;      // A      supply current, outputs excluded
parameter real vpin = 0.05;       // V      width of a code pin's decision around VDD/2
parameter real vsat = 0.1;        // V      headroom scale of the output compliance

localparam real tnom = 300.15;    // K      27 C, where every polynomial is referred
localparam real vsm = 1e-3;       // V      corner width of the smooth max (c = 1 within 1e-17 at 2 V)

real dt, vdd;
real bs0, bs1, bs2, bs3, bs4, bs5, bs6;
real bl0, bl1, bl2, bl3, bl4, bl5, bl6, bl7;
real ipt, ict, share, isum, gain, fs, ia;
real en, s1, s0, mp, mc, mo, rpt, rct, it, io;

// pin decision b(pin) = 0.5 (1 + tanh((V(pin,VSS) - VDD/2) / vpin))
analog function real bit;
    input v, vhalf, w;
    real v, vhalf, w;
    bit = 0.5 * (1 + tanh((v - vhalf) / w));
endfunction

// compliance c(v) = tanh(max(v, 0) / vsat), with a smooth max
analog function real comp;
    input v, w, e;
    real v, w, e;
    comp = tanh(0.5 * (v + sqrt(v * v + e * e)) / w);
endfunction

analog begin
    dt  = $temperature - tnom;
    vdd = V(VDD, VSS);

    // code pin decisions
    bs0 = bit(V(SLOPE0, VSS), 0.5 * vdd, vpin);
    bs1 = bit(V(SLOPE1, VSS), 0.5 * vdd, vpin);
    bs2 = bit(V(SLOPE2, VSS), 0.5 * vdd, vpin);
    bs3 = bit(V(SLOPE3, VSS), 0.5 * vdd, vpin);
    bs4 = bit(V(SLOPE4, VSS), 0.5 * vdd, vpin);
    bs5 = bit(V(SLOPE5, VSS), 0.5 * vdd, vpin);
    bs6 = bit(V(SLOPE6, VSS), 0.5 * vdd, vpin);
    bl0 = bit(V(LEVEL0, VSS), 0.5 * vdd, vpin);
    bl1 = bit(V(LEVEL1, VSS), 0.5 * vdd, vpin);
    bl2 = bit(V(LEVEL2, VSS), 0.5 * vdd, vpin);
    bl3 = bit(V(LEVEL3, VSS), 0.5 * vdd, vpin);
    bl4 = bit(V(LEVEL4, VSS), 0.5 * vdd, vpin);
    bl5 = bit(V(LEVEL5, VSS), 0.5 * vdd, vpin);
    bl6 = bit(V(LEVEL6, VSS), 0.5 * vdd, vpin);
    bl7 = bit(V(LEVEL7, VSS), 0.5 * vdd, vpin);

    // PTAT current I_P(T)
    ipt = ip0 * (1 + ip1 * dt + ip2 * dt * dt + ip3 * dt * dt * dt + ip4 * dt * dt * dt * dt);
    // CTAT current I_C(T)
    ict = ic0 * (1 + ic1 * dt + ic2 * dt * dt + ic3 * dt * dt * dt + ic4 * dt * dt * dt * dt);

    // slope mirror: ISUM = I_P + share I_C
    share = sw0 * bs0 + sw1 * bs1 + sw2 * bs2 + sw3 * bs3 + sw4 * bs4 + sw5 * bs5 + sw6 * bs6;
    isum  = ipt + share * ict;

    // level mirror gain, with its drift
    gain = (lg0 + lw0 * bl0 + lw1 * bl1 + lw2 * bl2 + lw3 * bl3
                + lw4 * bl4 + lw5 * bl5 + lw6 * bl6 + lw7 * bl7) * (1 + lt1 * dt + lt2 * dt * dt);

    // supply factor
    fs = 1 + kv * (vdd - vnom);

    // output array current
    ia = isum * gain * fs;

    // test decode: 00 PTAT copy, 01 CTAT copy, 1x the array
    en = bit(V(TEST_EN, VSS), 0.5 * vdd, vpin);
    s1 = bit(V(TEST_SEL1, VSS), 0.5 * vdd, vpin);
    s0 = bit(V(TEST_SEL0, VSS), 0.5 * vdd, vpin);
    mp = en * (1 - s1) * (1 - s0);
    mc = en * (1 - s1) * s0;
    mo = en * s1;

    // test copy ratios r_P(T), r_C(T)
    rpt = rp0 * (1 + rp1 * dt + rp2 * dt * dt);
    rct = rc0 * (1 + rc1 * dt + rc2 * dt * dt);

    // ITEST and IOUT (the array is steered to ITEST in 1x mode)
    it = mp * rpt * ipt * fs + mc * rct * ict * fs + mo * ro0 * ia;
    io = (1 - mo) * ia;

    // branches: outputs sourced from VDD through their compliance, and the supply current
    I(VDD, IOUT)  <+ io * comp(V(VDD, IOUT), vsat, vsm);
    I(VDD, ITEST) <+ it * comp(V(VDD, ITEST), vsat, vsm);
    I(VDD, VSS)   <+ idd0 * comp(V(VDD, VSS), 0.5, vsm);
end

endmodule
