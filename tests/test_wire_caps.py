import pytest

from kosrin import wire_caps

SMALL = """* three wired nets
.subckt top a b c vdd vss
x1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a b 1.5f
C1 a vss 2e-15
C2 b c 300a
c3 c 0 0.25p
C4 B A 0.5f $ same pair again, written the other way round
C5 c vdd
+ 0.1f
.ends top
"""


def test_known_totals():
    caps = wire_caps.totals(SMALL)
    assert set(caps) == {"a", "b", "c", "vdd"}
    assert caps["a"] == pytest.approx(4.0e-15, rel=1e-9)
    assert caps["b"] == pytest.approx(2.3e-15, rel=1e-9)
    assert caps["c"] == pytest.approx(250.4e-15, rel=1e-9)
    assert caps["vdd"] == pytest.approx(0.1e-15, rel=1e-9)


def test_known_coupling_both_ways():
    assert wire_caps.load(SMALL, "a", "b") == pytest.approx((4.0e-15, 2.0e-15), rel=1e-9)
    assert wire_caps.load(SMALL, "b", "a") == pytest.approx((2.3e-15, 2.0e-15), rel=1e-9)
    assert wire_caps.load(SMALL, "c", "a") == pytest.approx((250.4e-15, 0.0), rel=1e-9)


@pytest.mark.parametrize("word, farads", [
    ("4.5e-15", 4.5e-15), ("4.5f", 4.5e-15), ("4.5fF", 4.5e-15), ("4.5F", 4.5e-15), ("4500a", 4.5e-15),
    ("0.0045p", 4.5e-15), ("4.5e-3p", 4.5e-15), (".5n", 0.5e-9), ("2u", 2e-6), ("2m", 2e-3),
    ("2MEG", 2e6), ("3", 3.0),
])
def test_suffixes(word, farads):
    assert wire_caps.value(word) == pytest.approx(farads, rel=1e-12)


def test_missing_net_fails():
    with pytest.raises(wire_caps.MissingNet):
        wire_caps.load(SMALL, "d", "a")


@pytest.mark.parametrize("card", ["C9 a b", "C9 a b 1f 2f", "C9 a b ff", "C9 a b 1x2", "C9 a b -1f",
                                  "C9 a b c=1f"])
def test_garbled_card_fails(card):
    with pytest.raises(ValueError):
        wire_caps.totals(SMALL.replace(".ends top", card + "\n.ends top"))


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt top a vss\nr1 a vss 1k\n.ends top\n"])
def test_netlist_without_capacitors_fails(text):
    with pytest.raises(ValueError):
        wire_caps.totals(text)


# the delay_ring table

def ring_netlist(leave_out=None):
    """Every reported net with 10 fF to vss and 2 fF to its partner, inner nets of xring3 at 12 fF."""
    pairs = [(positive, positive[:-1] + "n") for positive in wire_caps.OUTPUTS]
    pairs += [(f"{cell}_midp", f"{cell}_midn") for cell in wire_caps.CELLS]
    lines = [".subckt delay_ring vdd vss"]
    for index, (positive, negative) in enumerate(pairs):
        ground = "12f" if positive.startswith("xring3_") else "10f"
        lines += [f"Cp{index} {positive} vss {ground}", f"Cn{index} {negative} vss {ground}",
                  f"Cx{index} {positive} {negative} 2f"]
    lines += ["Cb vbp vdd 30f", "Cbb vbp vss 0.1p", ".ends delay_ring"]
    return "\n".join(line for line in lines if leave_out is None or f" {leave_out} " not in line) + "\n"


def test_table(tmp_path, capsys):
    path = tmp_path / "ring.spice"
    path.write_text(ring_netlist())
    assert wire_caps.main([str(path)]) == 0
    rows = {line.split("  ")[0].strip(): line.split() for line in capsys.readouterr().out.splitlines()[1:]}
    assert rows["t2n"][1:] == ["12.00", "t2p", "2.00"]
    assert rows["clkp"][1:] == ["12.00", "clkn", "2.00"]
    assert rows["x*_midp max (xring3)"][-3:] == ["14.00", "x*_midn", "2.00"]
    assert rows["x*_midn min (xcopy)"][-3:] == ["12.00", "x*_midp", "2.00"]
    assert rows["vbp"][1:] == ["130.00", "-", "-"]
    assert len(rows) == 2 * len(wire_caps.OUTPUTS) + 4 + 1


@pytest.mark.parametrize("net", ["r3n", "xline4_midp", "vbp"])
def test_table_fails_on_a_missing_net(tmp_path, net):
    path = tmp_path / "ring.spice"
    path.write_text(ring_netlist(leave_out=net))
    assert wire_caps.main([str(path)]) == 1


def test_table_fails_on_empty_or_missing_file(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    assert wire_caps.main([str(path)]) == 1
    assert wire_caps.main([str(tmp_path / "absent.spice")]) == 1
