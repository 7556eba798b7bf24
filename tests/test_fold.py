"""Parallel fingers folded for simulation (taperloop.spice.fold): only cards identical but for
their name, only the kit's MOS models that take ``m`` as the device multiplier, and the folded
netlist simulates as the fingers do."""
import re

import pytest

from taperloop.extract import extract_cell
from taperloop.spice.bench import Arc, char_deck, char_results, window
from taperloop.spice.fold import FOLDABLE, device_count, fold_parallel
from taperloop.spice.ngspice import run_deck
from taperloop.tech import kit_root

N1 = "X$1 Y A VSS VSS sg13_hv_nmos w=3.45e-07 l=4.5e-07 as=6.555e-14 ad=6.555e-14 ps=7.25e-07 pd=7.25e-07"


def sub(*cards: str, name: str = "c") -> str:
    return f".SUBCKT {name} A Y VDD VSS\n" + "\n".join(cards) + "\n.ENDS\n"


def renamed(card: str, n: int) -> str:
    return re.sub(r"^X\$\d+", f"X${n}", card)


def body(text: str) -> list[str]:
    return [l for l in text.splitlines() if not l.startswith(".")]


def test_identical_fingers_fold_into_one_device_with_their_count():
    got = body(fold_parallel(sub(*(renamed(N1, i) for i in range(1, 7)))))
    assert got == [N1 + " m=6"]


@pytest.mark.parametrize("change", [("Y A VSS", "VSS A Y"),             # drain and source swapped
                                    ("w=3.45e-07", "w=3.46e-07"),       # one parameter
                                    ("as=6.555e-14", "as=1.173e-13"),   # an edge finger's area
                                    ("A VSS VSS", "A VSS VDD"),         # the bulk
                                    ("sg13_hv_nmos", "sg13_lv_nmos")])  # the model
def test_a_finger_that_differs_in_anything_stays_apart(change):
    other = renamed(N1, 3).replace(*change)
    assert other != renamed(N1, 3)
    got = body(fold_parallel(sub(N1, renamed(N1, 2), other)))
    assert got == [N1 + " m=2", other]


def test_multipliers_already_written_are_summed_and_other_cards_keep_their_place():
    r = "X$9 A Y rppd w=5e-07 l=1e-06"
    c = "C1 Y 0 1.5e-15"
    text = sub(r, N1 + " m=2", c, renamed(N1, 2), renamed(r, 10))
    assert body(fold_parallel(text)) == [r, N1 + " m=3", c, renamed(r, 10)]       # rppd: not a kit MOS


def test_each_subcircuit_folds_on_its_own_and_continuations_are_joined():
    a = sub(N1, renamed(N1, 2), name="a")
    b = sub(N1.replace(" w=", "\n+ w="), name="b")
    got = fold_parallel(a + b)
    assert got.count(" m=2") == 1 and got.count(N1) == 2 and "\n+" not in got
    assert device_count(got) == 3 == device_count(a + b)


def test_a_card_with_two_multipliers_is_refused():
    with pytest.raises(ValueError, match="two multipliers"):
        fold_parallel(sub(N1 + " m=2 m=3"))


@pytest.mark.parametrize("model", FOLDABLE)
def test_every_foldable_model_takes_m_as_the_device_multiplier_in_the_kit(model):
    """The kit's subcircuit of the model declares ``m`` and hands it to the PSP device as
    ``mult``: what makes m fingers and one device with m=<m> the same circuit."""
    dom = model.split("_")[1]
    text = (kit_root() / f"libs.tech/ngspice/models/sg13g2_mos{dom}_mod.lib").read_text()
    m = re.search(rf"^\.subckt {model} d g s b\n\+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    assert m, f"no .subckt {model} in the kit's models"
    assert re.search(r"(^|\s)m=1(\s|$)", m.group(1)), m.group(1)
    devices = re.findall(r"^\s*N\S+ d g s b .*?(?=^\s*N\S+ d g s b|\Z)", m.group(2), re.M | re.S)
    assert devices and all("mult='m'" in d for d in devices), f"{model}: a device without mult='m'"


# --- the folded netlist simulates as the fingers do ---------------------------------------------
def unfolded(text: str) -> str:
    """Every ``m=<k>`` device written out as k cards (written here, apart from the folding)."""
    out = []
    for line in text.splitlines():
        k = re.search(r" m=(\d+)$", line)
        if not k:
            out.append(line)
            continue
        base = line[:k.start()]
        out += [base] + [re.sub(r"^(X\S+)", rf"\1_f{i}", base) for i in range(1, int(k.group(1)))]
    return "\n".join(out) + "\n"


def test_a_folded_cell_times_and_draws_as_its_fingers():
    """tl_hv_inv_16 as extracted and folded, and written out finger by finger again, simulated in
    the same bench (ss 125 C, one slew, two loads): delays, transitions and supply energies agree
    within 0.1 % (what is left is ngspice's time steps)."""
    name = "tl_hv_inv_16"
    folded, ports = extract_cell(name)
    flat = unfolded(folded)
    assert len(body(flat)) > len(body(folded)) and device_count(flat) == device_count(folded)
    pts = [(0.15e-9, 0.15e-12), (0.15e-9, 1.5e-12)]
    arc = Arc("A", "Y", positive=False)
    half = window("hv", 1.0, [p[0] for p in pts], [p[1] for p in pts])
    res = []
    for text in (folded, flat):
        deck = char_deck(text, ports, f"{name}_x", "hv", arc, pts, "ss", 125, half)
        deck = deck.replace("\n", " * tests/test_fold.py\n", 1)      # this test's own decks
        res.append(char_results(run_deck(deck), pts, "hv", arc, half))
    for a, b in zip(*res):
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "e_rise", "e_fall", "cin"):
            assert b[k] == pytest.approx(a[k], rel=1e-3), (k, a[k], b[k])


def test_a_subcircuit_without_its_end_is_refused_naming_it():
    with pytest.raises(ValueError, match=r"\.SUBCKT c has no \.ENDS"):
        fold_parallel(sub(N1).replace(".ENDS\n", ""))
