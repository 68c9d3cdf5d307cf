import pytest

from lo_align import extracted

FINGER = "X{n} {d} g {s} vss sg13_lv_nmos ad={ad}p pd={pd}u as={as_}p ps={ps}u w=3u l=0.13u pre_layout=0"


def finger(n, d, s, ad, as_, pd, ps):
    return FINGER.format(n=n, d=d, s=s, ad=ad, as_=as_, pd=pd, ps=ps)


def parse(line):
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_fingers_join_by_side():
    lines = [".subckt cell a b g vss",
             finger(0, "a", "b", 0.5, 1.0, 3.0, 6.0),
             finger(1, "b", "a", 0.5, 0.2, 3.0, 1.0),
             "Cw0 a g 1e-16",
             ".ends"]
    merged = extracted.merge(lines)
    assert merged[0] == lines[0] and merged[2:] == lines[3:]
    nets, params = parse(merged[1])
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params["w"] == "6u" and params["ng"] == "2" and params["l"] == "0.13u"
    # the second finger turns its drain to b, the first finger's source
    assert params["as"] == "1.5p" and params["ad"] == "0.7p"
    assert params["ps"] == "9u" and params["pd"] == "4u"


def test_other_gate_or_length_stays_apart():
    other_gate = finger(1, "a", "b", 0.5, 0.5, 3.0, 3.0).replace(" g ", " h ")
    other_length = finger(2, "a", "b", 0.5, 0.5, 3.0, 3.0).replace("l=0.13u", "l=1u")
    lines = [finger(0, "a", "b", 0.5, 0.5, 3.0, 3.0), other_gate, other_length]
    merged = extracted.merge(lines)
    assert len(merged) == 3
    assert [parse(line)[1]["w"] for line in merged] == ["3u", "3u", "3u"]


def test_garbled_finger_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge([finger(0, "a", "b", 0.5, 0.5, 3.0, 3.0).replace("w=3u", "w=three")])
    with pytest.raises(extracted.NetlistError):
        extracted.merge([finger(0, "a", "b", 0.5, 0.5, 3.0, 3.0).replace(" w=3u", "")])


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises((SystemExit, OSError)):
        extracted.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        extracted.main([str(empty), str(tmp_path / "out.spice")])
