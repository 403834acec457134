import pytest

from lemcas.merge_fingers import MergeError, merge, value

HEAD = ".subckt cell a b c vdd vss\n"
TAIL = "C0 a vss 1.5f\n.ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_three_fingers_become_one_device_with_their_sum():
    text = HEAD + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=8u l=0.13u pre_layout=0\n"
        "X1 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.13u pre_layout=0\n"
        "X2 c b a vss sg13_lv_nmos ad=3p pd=12u as=1p ps=4u w=8u l=0.13u pre_layout=0\n"
    ) + TAIL
    merged, fingers, count = merge(text)
    assert (fingers, count) == (3, 1)
    (words,) = devices(merged)
    p = params(words)
    assert p["m"] == "3"
    # X2 is drawn the other way round: its source area 1p is a drain area here
    assert value(p["ad"]) * 3 == pytest.approx(3e-12)
    assert value(p["as"]) * 3 == pytest.approx(6e-12)
    assert value(p["ps"]) * 3 == pytest.approx(24e-6)
    assert value(p["pd"]) * 3 == pytest.approx(12e-6)
    assert p["w"] == "8u" and p["pre_layout"] == "0"
    assert "C0 a vss 1.5f" in merged and merged.rstrip().endswith(".ends cell")


def test_devices_that_differ_stay_apart():
    text = HEAD + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.13u\n"
        "X1 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u\n"
        "X2 a c c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.13u\n"
        "X3 a b c vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=8u l=0.13u\n"
        "X4 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.2u\n"
    ) + TAIL
    merged, fingers, count = merge(text)
    assert (fingers, count) == (5, 5)
    assert all(params(words)["m"] == "1" for words in devices(merged))


def test_continuation_lines_and_capacitors():
    text = HEAD + "X0 a b c vss sg13_lv_pmos\n+ ad=1p pd=4u as=1p ps=4u w=2u l=1u\nX1 a b vss cap_cmim w=7u l=7u\n" + TAIL
    merged, fingers, count = merge(text)
    assert (fingers, count) == (1, 1)
    assert "X1 a b vss cap_cmim w=7u l=7u" in merged


def test_a_device_with_m_already_fails():
    with pytest.raises(MergeError):
        merge(HEAD + "X0 a b c vss sg13_lv_nmos w=8u l=0.13u m=2\n" + TAIL)


def test_a_garbled_or_empty_netlist_fails():
    with pytest.raises(MergeError):
        merge(HEAD + "X0 a b c vss sg13_lv_nmos w=8u l\n" + TAIL)
    with pytest.raises(MergeError):
        merge(HEAD + "X0 a b c vss sg13_lv_nmos l=0.13u\n" + TAIL)
    with pytest.raises(MergeError):
        merge(HEAD + TAIL)
