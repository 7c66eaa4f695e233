# ----------------------------------------------------------------------------
# test_model_patterns.py    PRBS15 pattern of the model runs
# ----------------------------------------------------------------------------

from stimulus.patterns import prbs15


def test_prbs15_is_maximal_length():
    bits = prbs15()
    assert len(bits) == 32767
    assert sum(bits) == 16384
    assert prbs15(65534)[32767:] == bits


def test_prbs15_follows_its_polynomial():
    bits = prbs15()
    assert all(bits[n + 15] == bits[n + 1] ^ bits[n] for n in range(len(bits) - 15))


def test_prbs15_first_bits():
    assert "".join(map(str, prbs15(40))) == "1111111111111110000000000000010000000000"
