# Merging the fingers of an extracted cell

import pytest

from lodsah.merge_fingers import MergeError, merge

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7
+ w=4 l=0.5
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=4 ps=9 w=4 l=0.5
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=4 l=1
X3 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5k pd=2 as=0.5 ps=2 w=8 l=1
X4 a vss sky130_fd_pr__res_high_po_0p69 l=3
C0 a vss 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "fet" in line]


def test_fingers_merge_with_their_orientation():
    print("merge_fingers: two fingers of one device, one of them flipped, become one with nf=2")
    text, fingers, count = merge(EXTRACTED, "cell")
    assert (fingers, count) == (4, 3)
    merged = {fields[0]: fields for fields in devices(text)}
    first = merged["X0"]
    assert first[1:5] == ["a", "g", "s", "vss"]
    # X1 has s and a swapped, so its source area joins the drain side
    assert "w=8" in first and "nf=2" in first
    assert "ad=5" in first and "as=5" in first and "pd=15" in first and "ps=15" in first
    # another length is another device
    assert "nf=1" in merged["X2"]
    # suffixes are read
    assert "ad=1500" in merged["X3"]


def test_other_lines_are_kept():
    text, _, _ = merge(EXTRACTED, "cell")
    assert "C0 a vss 1.5f" in text
    assert "X4 a vss sky130_fd_pr__res_high_po_0p69 l=3" in text
    assert text.splitlines()[0].startswith("* cell, extracted")
    assert text.rstrip().endswith(".ends")


def test_missing_cell_and_garbled_values_fail():
    with pytest.raises(MergeError, match="definitions of other"):
        merge(EXTRACTED, "other")
    with pytest.raises(MergeError, match="cannot read"):
        merge(EXTRACTED.replace("ad=3", "ad=three"), "cell")
    with pytest.raises(MergeError, match="lacks"):
        merge(EXTRACTED.replace(" w=4 l=0.5\n", " l=0.5\n", 1), "cell")
    with pytest.raises(MergeError, match="no .ends"):
        merge(EXTRACTED.replace(".ends\n", ""), "cell")
