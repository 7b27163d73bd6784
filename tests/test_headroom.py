# Tests of the saturation margins

import pytest

from dsmeas import MeasurementError
from dsmeas.headroom import read_margins

GOOD = """mirror_source_mv = 0.271922 0.196463
cascode_source_mv = 0.260568 0.138258
mirror_reference_mv = 0.27848 0.196463
cascode_reference_mv = 0.382864 0.133222
source_current = -1.39808E-05
"""


def test_margins_known_answer():
    margins = read_margins(GOOD)
    assert margins["mirror_source"] == pytest.approx(75.459, abs=1e-3)
    assert margins["cascode_source"] == pytest.approx(122.31, abs=1e-2)
    assert min(margins.values()) == pytest.approx(margins["mirror_source"])


def test_triode_gives_negative_margin():
    text = GOOD.replace("0.382864 0.133222", "0.100000 0.200000")
    assert read_margins(text)["cascode_reference"] == pytest.approx(-100.0)


def test_swapped_columns_are_not_a_margin():
    # Vdsat printed first reads as a negative margin, never the same figure
    text = GOOD.replace("0.271922 0.196463", "0.196463 0.271922")
    assert read_margins(text)["mirror_source"] == pytest.approx(-75.459, abs=1e-3)


def test_order_of_lines_does_not_matter():
    lines = GOOD.splitlines()
    assert read_margins("\n".join(reversed(lines))) == read_margins(GOOD)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("cascode_reference_mv = 0.382864 0.133222\n", ""),
    GOOD.replace("0.260568", "nan"),
    GOOD.replace("0.260568", "zero"),
    GOOD.replace("0.138258", "0"),
    GOOD + "stray line\n",
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(MeasurementError):
        read_margins(text)
