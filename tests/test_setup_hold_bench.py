import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import make_benches as benches  # noqa: E402


def level_at(levels, time):
    """The level that a pwl built from levels has reached at time (each ramp is EDGE ns long)."""
    level = levels[0][1]
    for when, value in levels[1:]:
        if when + benches.EDGE <= time:
            level = value
    return level


def commands():
    return benches.awake_start() + [benches.Command(we=1, addr=0b0101, wdata=0x00F1),
                                    benches.Command(se=1, key=0x8001, expect=0)]


def test_each_value_lies_only_inside_its_window():
    waves = benches.window_waves(commands())
    write, search = benches.FIRST_COMMAND, benches.FIRST_COMMAND + 1
    for index, name, level in ((write, "we", 1), (write, "se", 0), (write, "addr0", 1), (write, "addr1", 0),
                               (write, "wdata0", 1), (search, "se", 1), (search, "key15", 1), (search, "key1", 0)):
        edge = benches.edge(index)
        opens, closes = edge - benches.SETUP + benches.SOURCE_SETUP_MARGIN, edge + benches.HOLD - benches.SOURCE_HOLD_MARGIN
        assert level_at(waves[name], opens + 0.06) == level
        assert level_at(waves[name], closes - 0.06) == level
        assert level_at(waves[name], opens - 0.06) == 1 - level
        assert level_at(waves[name], closes + 0.06) == 1 - level


def test_sleep_gets_its_longer_setup_and_the_same_hold():
    waves = benches.window_waves(commands())
    edge = benches.edge(benches.FIRST_COMMAND)
    opens = edge - benches.SLEEP_SETUP + benches.SOURCE_SETUP_MARGIN
    assert level_at(waves["sleep"], opens + 0.06) == 0
    assert level_at(waves["sleep"], opens - 0.06) == 1
    assert level_at(waves["sleep"], edge + benches.HOLD - benches.SOURCE_HOLD_MARGIN + 0.06) == 1


def test_margins_narrow_the_window_by_less_than_a_fifth():
    assert 0 < benches.SOURCE_SETUP_MARGIN < benches.SETUP / 5
    assert 0 < benches.SOURCE_HOLD_MARGIN < benches.HOLD / 5


def test_reset_and_wake_edges_see_plain_inputs():
    waves = benches.window_waves(commands())
    wake = benches.edge(benches.FIRST_COMMAND - 1)
    for name in ("sleep", "se", "we", "key0"):
        assert level_at(waves[name], wake + benches.HOLD - 0.06) == 0
        assert level_at(waves[name], 0.0) == 0


def test_deck_checks_every_search_and_the_window_of_every_input():
    deck = benches.setup_hold_deck()
    searches = [line for line in deck.splitlines() if line.startswith("meas tran s") and "_0 find" in line]
    assert len(searches) == 4
    windows = len(benches.SETUP_HOLD_WRITES) + 4
    assert deck.count("meas tran in") == windows * (3 + 16 + 4 + 16)
    assert deck.count("meas tran pulse") == len(benches.awake_start()) + windows
    for figure in ("errors", "msen_errors", "setup_ns", "sleep_setup_ns", "hold_ns"):
        assert f'echo "{figure} = $&{figure}"' in deck


def test_searches_cover_zero_one_and_sixteen_mismatches():
    words = benches.stored_words()
    for address, value in benches.SETUP_HOLD_WRITES:
        words[address] = value
    first, second = (value for _, value in benches.SETUP_HOLD_WRITES)
    assert second == ~first & 0xFFFF
    assert benches.match_vector(words, first) == 1 << benches.SETUP_HOLD_WRITES[0][0]
    assert benches.match_vector(words, first ^ 1) == 0
    complements = [~address & 0xF for address, _ in benches.SETUP_HOLD_WRITES]
    assert not set(complements) & {address for address, _ in benches.SETUP_HOLD_WRITES}


def test_reopening_is_timed_against_the_written_word_line_and_eval():
    lines = benches.reopen_checks(commands())
    write, search = benches.FIRST_COMMAND, benches.FIRST_COMMAND + 1
    assert any(line.startswith(f"meas tran ends{write} when v(xdut.wl5)=half fall=1") for line in lines)
    assert any(line.startswith(f"meas tran opens{write} when v(xdut.wclk)=half fall=1") for line in lines)
    assert any(line.startswith(f"meas tran ends{search} when v(xdut.eval)=half fall=1") for line in lines)
    assert any(line.startswith(f"meas tran opens{search} when v(xdut.lclk)=half fall=1") for line in lines)
    assert not any("ends0 " in line or "ends1 " in line for line in lines)
