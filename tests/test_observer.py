import pytest

from ensora.observer import ObserverError, observer

EXTRACTION = """\
* NGSPICE file created from ensora_comparator_flat.ext - technology: sky130A

.subckt ensora_comparator_flat
X0 vssa pre a_n10_148# vssa sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 a_n50_148# zero a_n10_148# vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 a_n10_148# a_n50_148# foot vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 vssa run foot vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 a_n50_148# in sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X5 a_n50_148# en sky130_fd_pr__cap_mim_m3_1 l=3.72 w=3.72
X6 out a_n10_148# vdda vdda sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.25
X7 out vbp vssa vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 zero a_n50_148# 0.08076f
C1 a_n10_148# vssa 1.9f
.ends
"""


def lines(text):
    return [line.split() for line in text.splitlines()]


def test_zero_switch_gets_its_own_ports():
    words = lines(observer(EXTRACTION))
    assert words[1][:2] == [".subckt", "ensora_comparator_observer"]
    assert words[1][2:] == ["in", "out", "vbp", "run", "zero", "en", "pre", "vdda", "vssa",
                            "gate", "first", "switch_gate", "switch_source", "switch_body"]
    switch = next(line for line in words if line[0] == "X1")
    assert switch[1:5] == ["gate", "switch_gate", "switch_source", "switch_body"]


def test_gate_and_first_are_told_apart_by_the_plates():
    words = lines(observer(EXTRACTION))
    assert next(line for line in words if line[0] == "X4")[1:3] == ["gate", "in"]
    assert next(line for line in words if line[0] == "X2")[1:4] == ["first", "gate", "foot"]
    assert next(line for line in words if line[0] == "C1")[1:3] == ["first", "vssa"]
    assert next(line for line in words if line[0] == "C0")[1:3] == ["zero", "gate"]


def test_switch_written_the_other_way_round():
    swapped = EXTRACTION.replace("X1 a_n50_148# zero a_n10_148#", "X1 a_n10_148# zero a_n50_148#")
    words = lines(observer(swapped))
    assert next(line for line in words if line[0] == "X1")[1] == "gate"
    assert next(line for line in words if line[0] == "X4")[1] == "gate"


def test_every_other_device_is_kept():
    text = observer(EXTRACTION)
    for name in ("X0", "X2", "X3", "X4", "X5", "X6", "X7", "C0", "C1"):
        assert sum(line[:1] == [name] for line in lines(text)) == 1
    assert "#" not in text


@pytest.mark.parametrize("broken, message", [
    (EXTRACTION.replace("X1 a_n50_148# zero", "X1 a_n50_148# pre"), "expected one lvt NMOS on zero"),
    (EXTRACTION.replace("X5 a_n50_148# en", "X5 a_n50_148# vssa"), "ports not found"),
    (EXTRACTION.replace(".ends\n", ""), "no whole subcircuit"),
    (EXTRACTION.replace("X4 a_n50_148# in", "X4 a_n10_148# in"), "cannot tell"),
    ("", "no whole subcircuit"),
])
def test_garbled_extraction_fails(broken, message):
    with pytest.raises(ObserverError, match=message):
        observer(broken)
