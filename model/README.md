# durac.va: behavioural model of the Durac macro

One Verilog-A module, `durac`. An integrator simulates it in place of the transistors. Its ports
are durac_top's, in the same order:

    VDD VSS IOUT ITEST SLOPE0..SLOPE6 LEVEL0..LEVEL7 TEST_EN TEST_SEL1 TEST_SEL0

It is continuous-time only: no events, no timers, no transition or delay. Its coefficients come
from block simulations at the corner in use (the model bench passes them as `.model` parameters).
Each parameter's default is the ideal design value.

## Equations

Temperatures are referred to 27 C: dt = T - 300.15 K.

| name | equation |
|---|---|
| pin decision | b(pin) = 0.5 (1 + tanh((V(pin,VSS) - V(VDD,VSS)/2) / vpin)) |
| PTAT current | I_P = ip0 (1 + ip1 dt + ip2 dt^2 + ip3 dt^3 + ip4 dt^4) |
| CTAT current | I_C = ic0 (1 + ic1 dt + ic2 dt^2 + ic3 dt^3 + ic4 dt^4) |
| slope mirror | share = sum sw_k b(SLOPEk);  ISUM = I_P + share I_C |
| level mirror | gain = (lg0 + sum lw_k b(LEVELk)) (1 + lt1 dt + lt2 dt^2) |
| supply | fs = 1 + kv (V(VDD,VSS) - vnom) |
| output array | I_A = ISUM gain fs |
| test decode | en, s1, s0 = b(TEST_EN), b(TEST_SEL1), b(TEST_SEL0); m_p = en (1-s1)(1-s0), m_c = en (1-s1) s0, m_o = en s1 |
| test copies | r_P = rp0 (1 + rp1 dt + rp2 dt^2);  r_C = rc0 (1 + rc1 dt + rc2 dt^2) |
| ITEST | I_T = m_p r_P I_P fs + m_c r_C I_C fs + m_o ro0 I_A |
| IOUT | I_O = (1 - m_o) I_A  (in test mode 1x the array is steered to ITEST) |
| compliance | c(v) = tanh(max(v,0) / vsat), v the pin's headroom V(VDD,pin); max is smooth over 1 mV, so c = 1 within 1e-17 from 2 V of headroom |
| branches | I(VDD,IOUT) = I_O c(V(VDD,IOUT));  I(VDD,ITEST) = I_T c(V(VDD,ITEST));  I(VDD,VSS) = idd0 tanh(max(V(VDD,VSS),0) / 0.5 V) |

Code and test pins draw no current. With the ideal defaults at 27 C,
IOUT = (4 uA + SLOPE/64 x 6 uA) (128 + LEVEL)/256.

## Parameters

| name | default | unit | meaning |
|---|---|---|---|
| ip0 | 4e-6 | A | I_P at 27 C |
| ip1..ip4 | 0 | 1/K^n | I_P temperature polynomial |
| ic0 | 6e-6 | A | I_C (what SLOPE = 64 adds to ISUM) at 27 C |
| ic1..ic4 | 0 | 1/K^n | I_C temperature polynomial |
| sw0..sw6 | 2^k/64 | 1 | share of I_C switched by SLOPEk |
| lg0 | 0.5 | 1 | gain of the fixed half of the output array |
| lw0..lw7 | 2^k/256 | 1 | gain added by LEVELk |
| lt1, lt2 | 0 | 1/K, 1/K^2 | drift of the level mirror's gain |
| rp0, rp1, rp2 | 1, 0, 0 | 1, 1/K, 1/K^2 | ITEST PTAT copy against I_P |
| rc0, rc1, rc2 | 1, 0, 0 | 1, 1/K, 1/K^2 | ITEST CTAT copy against I_C |
| ro0 | 1 | 1 | array on ITEST against the array on IOUT |
| kv | 0 | 1/V | output change per volt of VDD |
| vnom | 3.3 | V | supply at which kv adds nothing |
| idd0 | 70e-6 | A | supply current, not counting the outputs |
| vpin | 0.05 | V | width of a code pin's decision about VDD/2 |
| vsat | 0.1 | V | headroom scale of the output compliance |

## Compile and instantiate

    openvaf model/durac.va -o build/model/durac.osdi

In ngspice 45, load the .osdi before the circuit is used. Either put a `.control` block at the
top of the deck:

    .control
    pre_osdi build/model/durac.osdi
    .endc

or add a line `osdi build/model/durac.osdi` to the .spiceinit of the run folder. Then:

    .model dm durac ip0=4.02e-6 ip1=3.3e-3 ic0=5.97e-6 ic1=-2.1e-3
    N1 VDD 0 IOUT ITEST SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4 SLOPE5 SLOPE6
    + LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 TEST_EN TEST_SEL1 TEST_SEL0 dm

`.option temp=`, `.temp`, `dc temp ...`, `altermod dm ip1=...` and `alter` of the supply all act
on the model. ngspice stops on a missing .osdi or an unparsable value (`ip0=abc`). It only warns on
a parameter name the model lacks ("unrecognized parameter ... ignored") and keeps the default, so
a bench must refuse that warning.

Give both outputs a DC path. An output whose current is nil (ITEST with TEST_EN = 0) has no
conductance of its own, so an open pin leaves the matrix singular. Hold it, as the tester does, or
use `.option rshunt=1e10`.

Tests: `python3 -m pytest -q tests/test_model.py` compiles the model and checks every equation
above against ngspice, with no kit.
