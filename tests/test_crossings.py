import pytest

from pewtank import crossings

PRINTED = """\
switch ff_hot_low: v_on=0.02876, switch_ron_ohm=2.876, switch_cds_pf=0.82983
row switch_cds, met: 0.829834 pF (at most 0.85) at ff_hot_low
row switch_ron, missed: 2.87601 ohm (at most 2.5) at ff_hot_low
Not a sign-off. Configured netlists; runs in /tmp/x/spec
"""


def test_parse_reads_figures_rows_and_netlists():
    result = crossings.parse("switch", "ff_hot_low", PRINTED)
    assert result["figures"]["switch_ron_ohm"] == "2.876"
    assert ("switch_ron", "missed", "2.87601 ohm (at most 2.5)") in result["rows"]
    assert result["netlists"] == "Configured netlists"


def test_parse_fails_without_figures():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("switch", "ff_hot_low", PRINTED.replace("switch ff_hot_low:", "final ff_hot_low:"))


def test_parse_fails_without_netlists():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("switch", "ff_hot_low", PRINTED.splitlines()[0])
