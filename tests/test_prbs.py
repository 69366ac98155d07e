import pytest

from frotx import prbs


def test_period_is_127():
    sequence = prbs.bits(254)
    assert sequence[:127] == sequence[127:]
    assert all(sequence[:period] != sequence[period:period * 2] for period in (1, 7, 63))
    assert sum(sequence[:127]) == 64


def test_recurrence_of_x7_x6_1():
    sequence = prbs.bits(60)
    assert all(sequence[k + 7] == sequence[k] ^ sequence[k + 1] for k in range(50))


def test_seed_puts_both_polarities_in_a_four_pulse_burst():
    first = prbs.bits(4)
    assert 0 in first and 1 in first


def test_all_ones_seed_would_give_one_polarity():
    assert prbs.bits(4, state=0x7F) == [1, 1, 1, 1]


def test_seed_is_read_from_the_rtl(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("parameter logic [6:0] SEED = 7'h2A")
    assert prbs.seed(rtl) == 0x2A
    rtl.write_text("parameter logic [6:0] SEED = 7'h00")
    with pytest.raises(ValueError):
        prbs.seed(rtl)
    rtl.write_text("module x; endmodule")
    with pytest.raises(ValueError):
        prbs.seed(rtl)
