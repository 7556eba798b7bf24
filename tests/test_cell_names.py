"""Generated drivers' cell names: R_s, C_L, tau and the window, each exact, so that
distinct specs never share a name (the old names rounded C_L and tau to one decimal and left R_s
out: 1 MOhm and 100 MOhm at 1 pF / 2 ns were both tl_drv_c1p0_t2n0); a value no name can hold
is refused, not rounded; a set of specs in which two would share a name is refused, naming both."""
import re
from pathlib import Path

import numpy as np
import pytest
from damage import naming, readers

from taperloop.drivers_report import read_cases, run_loops
from taperloop.size import Spec, SpecError, check_unique, name_value, parse_value, parse_window

CASES = Path(__file__).parent / "cases" / "drivers.csv"
_PREFIX = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}


def spec(rs, cl, tau, window="30%") -> Spec:
    return Spec(parse_value(rs, "ohm"), parse_value(cl, "F"), parse_value(tau, "s"), parse_window(window))


def decode_field(text: str, prefix: bool = True) -> float:
    """A name field back to its number: <digits>[p<digits>]<SI prefix>."""
    m = re.fullmatch(r"(\d+)(?:p(\d+))?(meg|[tgkmunpfa]?)" if prefix else r"(\d+)(?:p(\d+))?()", text)
    assert m, text
    return float(f"{m.group(1)}.{m.group(2) or 0}e{_PREFIX[m.group(3)]}")


def decode(name: str) -> tuple[bool, float, float, float, float]:
    m = re.fullmatch(r"tl_drv(_hv)?_r([a-z0-9]+)_c([a-z0-9]+)_t([a-z0-9]+)_w([0-9p]+)", name)
    assert m, name
    return (bool(m.group(1)), decode_field(m.group(2)), decode_field(m.group(3)), decode_field(m.group(4)),
            decode_field(m.group(5), prefix=False) / 100)


@pytest.mark.parametrize("args,single,want", [
    (("100meg", "750f", "2n"), False, "tl_drv_r100meg_c750f_t2n_w30"),
    (("1meg", "1p", "2n"), False, "tl_drv_r1meg_c1p_t2n_w30"),
    (("100meg", "1p", "2n"), False, "tl_drv_r100meg_c1p_t2n_w30"),
    (("100meg", "1p", "2n", "25%"), False, "tl_drv_r100meg_c1p_t2n_w25"),
    (("100meg", "1p", "2n"), True, "tl_drv_hv_r100meg_c1p_t2n_w30"),
    (("1k", "1.5p", "2.5n", "12.5%"), False, "tl_drv_r1k_c1500f_t2500p_w12p5"),
    (("4.7k", "0.5p", "10n", "0.3"), False, "tl_drv_r4700_c500f_t10n_w30"),
    (("1e8", "1e-12", "2e-9"), True, "tl_drv_hv_r100meg_c1p_t2n_w30"),
    (("50", "200f", "1.25n", "2.5%"), False, "tl_drv_r50_c200f_t1250p_w2p5"),
])
def test_names_are_exact(args, single, want):
    assert spec(*args).cell_name(single) == want


def test_the_old_collisions_are_gone():
    names = [spec("100meg", "750f", "2n").cell_name(), spec("100meg", "800f", "2n").cell_name(),
             spec("1meg", "1p", "2n").cell_name(), spec("100meg", "1p", "2n").cell_name(),
             spec("100meg", "1p", "2n", "25%").cell_name(), spec("100meg", "1p", "2n").cell_name(True)]
    assert len(set(names)) == len(names), names
    # ... which the old namer had
    old = naming.old_cell_name                  # the damage the checks here exist for (tests/damage/naming.py)
    assert old(spec("1meg", "1p", "2n")) == old(spec("100meg", "1p", "2n"))
    assert old(spec("1k", "750f", "2n")) == old(spec("1k", "800f", "2n"))


@pytest.mark.parametrize("v,want", [(1.5e-12, "1500f"), (2.5e-9, "2500p"), (1e8, "100meg"), (1e3, "1k"),
                                    (1e6, "1meg"), (7.5e-13, "750f"), (750 * 1e-15, "750f"), (1e9, "1g"),
                                    (4.7e-3, "4700u"), (1.5e-19, "0p15a"), (5e15, "5000t")])
def test_prefix_leaves_the_least_integer_mantissa(v, want):
    assert name_value(v) == want


@pytest.mark.parametrize("v,want", [(30.000000000000004, "30"), (12.5, "12p5"), (0.1, "0p1"), (25, "25")])
def test_window_field_uses_p_for_the_point(v, want):
    assert name_value(v, prefix=False) == want


@pytest.mark.parametrize("text", ["1p", "1e-12", "0.001n", "1000f", "1000000a", "1.0pF"])
def test_float_noise_is_one_value(text):
    assert name_value(parse_value(text, "F")) == "1p"


@pytest.mark.parametrize("v", [1.0000001e-12, 1.2345678e3, 1 / 3 * 1e-9, 1e21, 1e-30])
def test_values_a_name_cannot_hold_are_refused_not_rounded(v):
    with pytest.raises(SpecError, match="cannot be named exactly"):
        name_value(v, "load capacitance")
    with pytest.raises(SpecError, match="cannot be named exactly"):
        Spec(1e6, v, 2e-9, 0.3).cell_name()


def test_a_window_a_name_cannot_hold_is_refused():
    with pytest.raises(SpecError, match="window"):
        Spec(1e6, 1e-12, 2e-9, 0.1234567).cell_name()


def test_six_significant_digits_fit():
    assert spec("123.456k", "1.23456p", "9.99999n", "12.3456%").cell_name() == \
        "tl_drv_r123456_c1234560a_t9999990f_w12p3456"


def test_names_read_back_to_their_spec_and_are_distinct():
    """Every name decodes to its spec (so no two specs further apart than float noise share one):
    random values of 1-6 significant digits over the SI range, and every case of drivers.csv."""
    rng = np.random.default_rng(12)
    digits = rng.integers(1, 7, 3000)
    mant = [int(rng.integers(10 ** (d - 1), 10 ** d)) for d in digits]
    exps = rng.integers(-20, 10, 3000)
    values = [float(f"{m}e{e}") for m, e in zip(mant, exps)]
    names = {}
    for v in values:
        n = name_value(v)
        assert decode_field(n) == pytest.approx(v, rel=1e-12), (v, n)
        assert names.setdefault(n, v) == pytest.approx(v, rel=1e-12), (v, names[n], n)
    assert len(names) == len({float(f"{v:.6e}") for v in values})
    for s in read_cases():
        for single in (False, True):
            hv, rs, cl, tau, w = decode(s.cell_name(single))
            assert hv == single
            assert (rs, cl, tau, w) == pytest.approx((s.rs, s.cl, s.tau, s.window), rel=1e-12)


def test_names_are_legal_cell_names():
    """Verilog, Liberty, LEF, GDS and SPICE (case-insensitive) alike: lower case, digits, _."""
    for s in read_cases():
        for single in (False, True):
            assert re.fullmatch(r"[a-z][a-z0-9_]*", s.cell_name(single)) and len(s.cell_name(single)) < 64


def test_an_illegal_name_is_refused(monkeypatch):
    naming.g_formatter(monkeypatch)                    # tests/damage/naming.py: "1e-12", "0.3"...
    with pytest.raises(SpecError, match="not a legal cell name"):
        spec("1meg", "1p", "2n").cell_name()


# --- sets of specs: no two may share a name ------------------------------------------------------

def assert_unique_names(specs):
    names = check_unique(specs)
    assert len(names) == 2 * len(specs)


def test_the_committed_cases_have_distinct_names():
    cases = read_cases()
    assert len(cases) == 16
    assert_unique_names(cases)


def test_the_uniqueness_check_catches_the_old_namer(monkeypatch):
    pair = [spec("1meg", "1p", "2n"), spec("100meg", "1p", "2n")]
    assert_unique_names(pair)
    naming.old_namer(monkeypatch)
    with pytest.raises(SpecError) as e:
        assert_unique_names(pair)
    msg = str(e.value)
    assert "tl_drv_c1p0_t2n0" in msg and "R_s 1000000 ohm" in msg and "R_s 100000000 ohm" in msg, msg


def test_the_uniqueness_check_catches_a_rounding_formatter(monkeypatch):
    pair = [spec("100meg", "750f", "2n"), spec("100meg", "800f", "2n")]
    assert_unique_names(pair)
    naming.rounding_formatter(monkeypatch)             # the old rounding: one decimal in pF / ns / ...
    with pytest.raises(SpecError, match="share the cell name"):
        assert_unique_names(pair)


def test_a_duplicated_csv_row_is_refused_naming_both_lines(tmp_path):
    text = CASES.read_text().rstrip("\n").splitlines()
    f = tmp_path / "drivers.csv"
    f.write_text(readers.line_repeated(CASES.read_text(), -5))     # a case repeated at the end
    dup = f.read_text().splitlines()
    with pytest.raises(SpecError) as e:
        read_cases(f)
    first = text.index(text[-5]) + 1
    msg = str(e.value)
    assert f"line {first} ({text[-5]})" in msg and f"line {len(dup)} ({text[-5]})" in msg, msg
    assert read_cases(CASES)                               # the list as committed reads


def test_rows_equal_but_for_float_noise_are_refused(tmp_path):
    f = tmp_path / "drivers.csv"
    f.write_text("rs,cl,tau,window\n1meg,1p,2n,30%\n1e6,1000f,0.002u,0.3\n100meg,1p,2n,30%\n")
    with pytest.raises(SpecError, match=r"line 2 \(1meg,1p,2n,30%\) and drivers.csv line 3 \(1e6,1000f,0.002u,0.3\)"):
        read_cases(f)
    f.write_text("rs,cl,tau,window\n1meg,1p,2n,30%\n100meg,1p,2n,30%\n")
    assert len(read_cases(f)) == 2


def test_the_drivers_report_refuses_a_shared_name():
    """run_loops (behind `taperloop drivers` and the 16 loops of the tests) keys its records by
    cell name: a shared one is refused before any loop runs (kinds=(): none would run anyway)."""
    a, b = spec("1meg", "1p", "2n"), Spec(1e6 * (1 + 1e-15), 1e-12, 2e-9, 0.3)
    assert a != b
    with pytest.raises(SpecError, match="share the cell name tl_drv_r1meg_c1p_t2n_w30"):
        run_loops([a, b], kinds=())
    assert run_loops([a, spec("100meg", "1p", "2n")], kinds=()) == {}
