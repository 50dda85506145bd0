import pytest

from caddis import logic


def test_reset_unknowns_read():
    assert logic.reset_unknowns("ok   x\nreset_unknowns = 0\nPASS tb_caddis_logic\n") == 0
    assert logic.reset_unknowns("FAIL x\nreset_unknowns = 3\nFAIL tb_caddis_logic\n") == 3


@pytest.mark.parametrize("log", ["", "reset_unknowns = \n", "reset_unknowns = 0\nFAIL tb_caddis_logic\n"])
def test_reset_unknowns_missing_or_garbled(log):
    with pytest.raises(ValueError):
        logic.reset_unknowns(log)
