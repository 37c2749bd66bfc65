"""Tests of the Verilog-A model (model/durac.va): compiled by OpenVAF, run in ngspice with known
coefficients, and held against its equations computed here. Tight enough to catch a factor of 2, a
swapped sign or a swapped bit order. The decks need no kit: IOUT goes into a 0.9 V source, ITEST
into 1.0 V through 1 kOhm, each code pin through 1 kOhm to VDD (1) or to ground (0)."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "durac.va"

SLOPE_PINS = [f"SLOPE{k}" for k in range(7)]
LEVEL_PINS = [f"LEVEL{k}" for k in range(8)]
PINS = ["VDD", "VSS", "IOUT", "ITEST"] + SLOPE_PINS + LEVEL_PINS + ["TEST_EN", "TEST_SEL1", "TEST_SEL0"]

# The ideal defaults, as the model declares them.
NOMINAL = dict(ip0=4e-6, ic0=6e-6, lg0=0.5, rp0=1.0, rc0=1.0, ro0=1.0, kv=0.0, vnom=3.3, idd0=70e-6,
               **{f"ip{k}": 0.0 for k in range(1, 5)}, **{f"ic{k}": 0.0 for k in range(1, 5)},
               **{f"sw{k}": 2 ** k / 64 for k in range(7)}, **{f"lw{k}": 2 ** k / 256 for k in range(8)},
               lt1=0.0, lt2=0.0, rp1=0.0, rp2=0.0, rc1=0.0, rc2=0.0)

REL = 1e-7          # ngspice prints 13 digits; the pin decisions are within 1e-28 of 0 or 1
OFF = 1e-15         # A: a current that should be nil


class NgspiceError(RuntimeError):
    pass


# ---- the equations, written again here --------------------------------------------------------

def expected(par, slope, level, en=0, sel1=0, sel0=0, t=27.0, vdd=3.3, v_iout=0.9, v_itest=1.0):
    """(IOUT, ITEST, supply current) from the model's equations, pins at the rails."""
    p = dict(NOMINAL, **par)
    dt = t - 27.0
    i_p = p["ip0"] * (1 + sum(p[f"ip{k}"] * dt ** k for k in range(1, 5)))
    i_c = p["ic0"] * (1 + sum(p[f"ic{k}"] * dt ** k for k in range(1, 5)))
    share = sum(p[f"sw{k}"] for k in range(7) if slope >> k & 1)
    isum = i_p + share * i_c
    gain = (p["lg0"] + sum(p[f"lw{k}"] for k in range(8) if level >> k & 1)) * (1 + p["lt1"] * dt + p["lt2"] * dt ** 2)
    fs = 1 + p["kv"] * (vdd - p["vnom"])
    i_a = isum * gain * fs
    m_p, m_c, m_o = en * (1 - sel1) * (1 - sel0), en * (1 - sel1) * sel0, en * sel1
    r_p = p["rp0"] * (1 + p["rp1"] * dt + p["rp2"] * dt ** 2)
    r_c = p["rc0"] * (1 + p["rc1"] * dt + p["rc2"] * dt ** 2)
    i_t = m_p * r_p * i_p * fs + m_c * r_c * i_c * fs + m_o * p["ro0"] * i_a
    i_o = (1 - m_o) * i_a

    def comp(v, w):
        return math.tanh(0.5 * (v + math.sqrt(v * v + 1e-6)) / w)

    i_o *= comp(vdd - v_iout, 0.1)
    # ITEST sits 1 kOhm above 1.0 V: its headroom is over 2 V, where the compliance is 1.
    i_t *= comp(vdd - v_itest - 1e3 * i_t, 0.1)
    return i_o, i_t, p["idd0"] * comp(vdd, 0.5) + i_o + i_t


# ---- compile once, then one small deck a case --------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    # A missing tool fails these tests: it never skips them.
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = tmp_path_factory.mktemp("model") / "durac.osdi"
    run = subprocess.run(["openvaf", str(MODEL), "-o", str(out)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and out.exists(), run.stdout + run.stderr
    return out


def deck(osdi_path, model_line, slope, level, en, sel1, sel0, vdd, control, v_iout=0.9):
    bits = {**{f"SLOPE{k}": slope >> k & 1 for k in range(7)}, **{f"LEVEL{k}": level >> k & 1 for k in range(8)},
            "TEST_EN": en, "TEST_SEL1": sel1, "TEST_SEL0": sel0}
    lines = ["* durac model test", ".control", f"pre_osdi {osdi_path}", ".endc",
             f"VDD vdd 0 {vdd}", f"VO iout 0 {v_iout}", "RT itest nt 1k", "VT nt 0 1.0"]
    lines += [f"R{pin} {pin.lower()} {'vdd' if b else '0'} 1k" for pin, b in bits.items()]
    lines += ["N1 vdd 0 iout itest " + " ".join(p.lower() for p in PINS[4:]) + " dm", model_line,
              ".control", "set numdgt=12"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(tmp_path, text, name="deck"):
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    (tmp_path / f"{name}.log").write_text(log)
    if run.returncode != 0 or "rror" in log:
        raise NgspiceError(log)
    # A parameter name the model does not know is only a warning in ngspice: refuse it here.
    if "unrecognized parameter" in log or "Transient op" in log:
        raise NgspiceError(log)
    return log


def model_line(par):
    return ".model dm durac " + " ".join(f"{k}={v!r}" for k, v in par.items())


def op_at(osdi, tmp_path, par, slope, level, en=0, sel1=0, sel0=0, temps=(27,), vdd=3.3, v_iout=0.9):
    """{temperature: (IOUT, ITEST, supply current)} from one ngspice process."""
    control = []
    for t in temps:
        control += [f"option temp={t}", "op", "let io = i(vo)", "let it = i(vt)", "let idd = -i(vdd)",
                    f'echo "RESULT {t}"', "print io it idd"]
    log = run_ngspice(tmp_path, deck(osdi, model_line(par), slope, level, en, sel1, sel0, vdd, control, v_iout))
    return parse_results(log, temps)


def parse_results(log, temps):
    out, lines = {}, log.splitlines()
    for n, line in enumerate(lines):
        if line.startswith("RESULT "):
            vals = dict(row.replace(" ", "").split("=") for row in lines[n + 1:n + 4])
            out[float(line.split()[1])] = tuple(float(vals[k]) for k in ("io", "it", "idd"))
    if sorted(out) != sorted(float(t) for t in temps):
        raise NgspiceError(f"results for {sorted(out)}, asked for {list(temps)}\n{log}")
    return out


def check(got, want):
    for g, w in zip(got, want):
        if abs(w) < OFF:
            assert abs(g) < OFF
        else:
            assert g == pytest.approx(w, rel=REL)


# ---- the laws ---------------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0, 1, 85, 255])
def test_gain_law(osdi, tmp_path, level):
    io, it, _ = op_at(osdi, tmp_path, {}, 64, level)[27.0]
    assert io == pytest.approx(10e-6 * (128 + level) / 256, rel=REL)   # ISUM = 4 + 6 uA at SLOPE 64
    assert abs(it) < OFF


def test_slope_law_nominal(osdi, tmp_path):
    for code in (0, 37, 127):
        io, _, _ = op_at(osdi, tmp_path, {}, code, 128)[27.0]
        assert io == pytest.approx((4e-6 + code / 64 * 6e-6) * 256 / 256, rel=REL)


@pytest.mark.parametrize("code", [5, 80])      # 0000101 and 1010000: each the other read backwards
def test_slope_law_bit_order(osdi, tmp_path, code):
    par = {"sw0": 0.011, "sw1": 0.029, "sw2": 0.061, "sw3": 0.13, "sw4": 0.24, "sw5": 0.52, "sw6": 0.97}
    got = op_at(osdi, tmp_path, par, code, 0)[27.0]
    check(got, expected(par, code, 0))
    reversed_code = int(f"{code:07b}"[::-1], 2)
    assert got[0] != pytest.approx(expected(par, reversed_code, 0)[0], rel=1e-3)


def test_level_weights_and_drift(osdi, tmp_path):
    par = {"lg0": 0.497, "lw0": 0.0041, "lw3": 0.0309, "lw7": 0.502, "lt1": -2e-5, "lt2": 3e-7}
    got = op_at(osdi, tmp_path, par, 64, 0b10001001, temps=(-40, 105))
    for t in (-40, 105):
        check(got[float(t)], expected(par, 64, 0b10001001, t=t))


def test_temperature_polynomial(osdi, tmp_path):
    par = {"ip1": 3.3e-3, "ip2": 2e-6, "ip3": -1e-8, "ip4": 4e-11, "ic1": -2.1e-3, "ic2": -1.5e-6,
           "ic3": 2e-9, "ic4": -3e-11}
    got = op_at(osdi, tmp_path, par, 64, 128, temps=(-40, 27, 105))
    for t in (-40, 27, 105):
        check(got[float(t)], expected(par, 64, 128, t=t))
    # the signs matter: the PTAT part rises, and a flipped ip1 would move 105 C by 50%
    assert got[105.0][0] > got[27.0][0]
    flipped = dict(par, ip1=-3.3e-3)
    assert got[105.0][0] != pytest.approx(expected(flipped, 64, 128, t=105)[0], rel=1e-2)


def test_dc_temp_sweep_moves_temperature(osdi, tmp_path):
    # the model bench's sweep: `dc temp` must move $temperature as `option temp` does
    par = {"ip1": 3.3e-3, "ic1": -2.1e-3, "ip2": 2e-6}
    control = ["dc temp -40 105 145", "let io = i(vo)", 'echo "SWEEP"', "print io[0] io[1]"]
    log = run_ngspice(tmp_path, deck(osdi, model_line(par), 64, 128, 0, 0, 0, 3.3, control))
    rows = log.split("SWEEP", 1)[1].splitlines()[1:3]
    vals = [float(r.split("=")[1]) for r in rows]
    assert vals[0] == pytest.approx(expected(par, 64, 128, t=-40)[0], rel=REL)
    assert vals[1] == pytest.approx(expected(par, 64, 128, t=105)[0], rel=REL)


# ---- test modes -------------------------------------------------------------------------------

TEST_PAR = {"ip1": 3.3e-3, "ic1": -2.1e-3, "rp0": 0.987, "rp1": 1e-5, "rp2": -2e-8, "rc0": 1.012,
            "rc1": -2e-5, "rc2": 3e-8, "ro0": 0.995, "kv": 0.004}


@pytest.mark.parametrize("sel1, sel0", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_test_modes(osdi, tmp_path, sel1, sel0):
    got = op_at(osdi, tmp_path, TEST_PAR, 71, 85, 1, sel1, sel0, temps=(-40, 105), vdd=3.6)
    for t in (-40, 105):
        check(got[float(t)], expected(TEST_PAR, 71, 85, 1, sel1, sel0, t=t, vdd=3.6))
    io, it, _ = got[105.0]
    dt, fs = 78, 1 + 0.004 * 0.3
    if sel1:        # the array itself, steered from IOUT
        assert abs(io) < OFF
        assert it == pytest.approx(0.995 * expected(TEST_PAR, 71, 85, t=105, vdd=3.6)[0], rel=REL)
    elif sel0:      # the CTAT copy
        assert it == pytest.approx(1.012 * (1 - 2e-5 * dt + 3e-8 * dt ** 2) * 6e-6 * (1 - 2.1e-3 * dt) * fs, rel=REL)
    else:           # the PTAT copy
        assert it == pytest.approx(0.987 * (1 + 1e-5 * dt - 2e-8 * dt ** 2) * 4e-6 * (1 + 3.3e-3 * dt) * fs, rel=REL)


@pytest.mark.parametrize("sel1, sel0", [(0, 0), (0, 1), (1, 0)])
def test_test_off_leaves_itest_nil(osdi, tmp_path, sel1, sel0):
    io, it, _ = op_at(osdi, tmp_path, TEST_PAR, 71, 85, 0, sel1, sel0)[27.0]
    assert abs(it) < OFF
    assert io == pytest.approx(expected(TEST_PAR, 71, 85)[0], rel=REL)


# ---- supply, compliance ---------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_supply_factor(osdi, tmp_path, vdd):
    par = {"kv": 0.01, "idd0": 65e-6}
    io, it, idd = op_at(osdi, tmp_path, par, 64, 128, vdd=vdd)[27.0]
    assert io == pytest.approx(10e-6 * (1 + 0.01 * (vdd - 3.3)), rel=REL)
    # code and test pins draw nothing: the supply carries idd0 and the outputs alone
    check((io, it, idd), expected(par, 64, 128, vdd=vdd))


def test_compliance(osdi, tmp_path):
    # 2 V of headroom costs nothing; 50 mV costs what c(v) says
    assert op_at(osdi, tmp_path, {}, 64, 128, v_iout=1.3)[27.0][0] == pytest.approx(10e-6, rel=1e-12)
    io = op_at(osdi, tmp_path, {}, 64, 128, v_iout=3.25)[27.0][0]
    check((io,), expected({}, 64, 128, v_iout=3.25)[:1])
    assert io == pytest.approx(10e-6 * math.tanh(0.5), rel=1e-3)


# ---- what must fail ---------------------------------------------------------------------------

def test_missing_model_file_fails(osdi, tmp_path):
    with pytest.raises(NgspiceError) as err:
        run_ngspice(tmp_path, deck(tmp_path / "absent.osdi", model_line({}), 64, 128, 0, 0, 0, 3.3, ["op"]))
    assert "absent.osdi" in str(err.value)


def test_garbled_parameter_fails(osdi, tmp_path):
    text = deck(osdi, ".model dm durac ip0=abc", 64, 128, 0, 0, 0, 3.3, ["op", "print i(vo)"])
    with pytest.raises(NgspiceError) as err:
        run_ngspice(tmp_path, text)
    assert "abc" in str(err.value)


def test_unknown_parameter_name_fails(osdi, tmp_path):
    # ngspice only warns on a name the model lacks (a typo would leave the default in place)
    with pytest.raises(NgspiceError) as err:
        op_at(osdi, tmp_path, {"ipl": 3.3e-3}, 64, 128)
    assert "ipl" in str(err.value)


def test_missing_result_fails(osdi, tmp_path):
    log = run_ngspice(tmp_path, deck(osdi, model_line({}), 64, 128, 0, 0, 0, 3.3, ["op"]))
    with pytest.raises(NgspiceError):
        parse_results(log, (27,))
