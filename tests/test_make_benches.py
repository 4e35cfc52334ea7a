import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import make_benches as benches  # noqa: E402


def mismatches(a, b):
    return bin((a ^ b) & 0xFFFF).count("1")


def test_function_pattern_covers_zero_one_and_sixteen_mismatches():
    words = benches.stored_words()
    keys = benches.function_keys(words)
    assert len(keys) == 26
    counts = {mismatches(word, key) for key in keys for word in words}
    assert {0, 1, 16} <= counts


def test_function_pattern_places_a_single_mismatch_in_every_bit():
    words = benches.stored_words()
    bits = set()
    for key in benches.function_keys(words):
        for word in words:
            if mismatches(word, key) == 1:
                bits.add(((word ^ key) & 0xFFFF).bit_length() - 1)
    assert bits == set(range(16))


def test_far_keys_miss_words_far_from_the_drivers():
    words = benches.stored_words()
    for bit, key in zip(range(8, 16), benches.function_keys(words)[18:]):
        assert mismatches(words[bit], key) == 1
        assert benches.match_vector(words, key) == 0


def test_match_vector_marks_only_equal_words():
    assert benches.match_vector([1, 2, 3, 2], 2) == 0b1010
    assert benches.match_vector([1, 2, 3, 2], 7) == 0


def test_function_fits_in_44_cycles():
    deck = benches.function_deck()
    stop = float(deck.split(".tran 0.1n ")[1].split("n")[0])
    assert stop <= 44 * benches.PERIOD + benches.FIRST_EDGE


def test_pwl_moves_only_on_a_change():
    text = benches.pwl([(0.0, 0), (6.0, 1), (16.0, 1), (26.0, 0)])
    assert text == "pwl(0 {vdd*0} 6.000n {vdd*0} 6.100n {vdd*1} 26.000n {vdd*1} 26.100n {vdd*0})"


def test_input_waves_move_after_the_previous_edge():
    commands = [benches.Command(), benches.Command(se=1, key=0x8001)]
    waves = benches.input_waves(commands)
    change = benches.edge(0) + benches.CHANGE
    assert waves["se"] == [(0.0, 0), (change, 1)]
    assert waves["key15"] == [(0.0, 0), (change, 1)]
    assert waves["key1"] == [(0.0, 0), (change, 0)]


def test_input_waves_at_setup_move_ahead_of_the_edge():
    commands = [benches.Command(), benches.Command(se=1)]
    waves = benches.input_waves(commands, setup=0.5)
    assert waves["se"][1] == (benches.edge(1) - 0.5, 1)


def test_vector_checks_compare_every_bit():
    lines = benches.vector_checks([(10.0, 0b101)])
    wrong = next(line for line in lines if line.startswith("let wrong"))
    assert "abs((s0_0 gt half) - 1)" in wrong
    assert "abs((s0_1 gt half) - 0)" in wrong
    assert wrong.count("abs(") == 16


def test_unknown_deck_name_fails():
    with pytest.raises(KeyError):
        benches.main(["nodeck"])


def test_wake_deck_checks_the_sleep_entry_after_a_second_wake():
    deck = benches.wake_deck()
    sleep = next(line for line in deck.splitlines() if line.startswith("vsleep "))
    falls = [float(time.rstrip("n")) for time, level in zip(sleep.split()[5::2], sleep.split()[6::2])
             if level.startswith("{vdd*0}")]
    second_wake = falls[-1]
    entry = [float(line.split("at=")[1].rstrip("n")) for line in deck.splitlines() if line.startswith("meas tran e")]
    wake = [float(line.split("at=")[1].rstrip("n")) for line in deck.splitlines() if line.startswith("meas tran s")]
    assert len(entry) == 2 * 16 and entry and wake
    assert min(entry) > second_wake > max(wake)
    assert 'echo "sleep_entry_errors = $&sleep_entry_errors"' in deck and 'echo "errors = $&errors"' in deck


def test_decks_tie_trim_to_the_code_that_the_configuration_holds():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff/cam16x16.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "trim_code_of_decks")
    assert row["min"] == row["max"] == benches.DEFAULT_TRIM


def test_strobe_reads_every_checked_search_after_the_clk_pin():
    commands = [benches.Command(), benches.Command(se=1, expect=0b101)]
    lines = benches.strobe_checks(commands, 3.0, "late", "t")
    assert f"meas tran tclk1 when v(clk)=half rise=1 from={benches.edge(1) - 1:.3f}n" in lines
    assert "let strobe = tclk1 + 3.0e-9" in lines
    wrong = next(line for line in lines if line.startswith("let wrong"))
    assert "abs((t1_0 gt half) - 1)" in wrong and "abs((t1_1 gt half) - 0)" in wrong
    assert not any("tclk0" in line for line in lines)


def test_function_deck_strobes_every_search_at_3_ns():
    deck = benches.function_deck()
    assert deck.count("let strobe = ") == 26
    assert 'echo "errors_3ns = $&errors_3ns"' in deck


def test_wake_searches_match_every_word_once_with_both_levels_in_every_bit():
    words = benches.wake_words()
    keys = [words[4], words[5]]
    vectors = [benches.match_vector(words, key) for key in keys]
    assert vectors[0] | vectors[1] == 0xFFFF and vectors[0] & vectors[1] == 0
    for index in range(16):
        assert {(word >> index) & 1 for word in words} == {0, 1}
    deck = benches.wake_deck()
    wake = [line for line in deck.splitlines() if line.startswith("meas tran s") and "_0 find" in line]
    assert len(wake) == 4  # two searches, the write with a search and the idle cycle


# PIN CAPACITANCE
def pin_sources(deck):
    return {line.split()[1]: line for line in deck.splitlines() if line.startswith("v") and " pwl(" in line}


def test_pin_caps_drives_every_input_pin_from_its_own_source():
    deck = benches.pin_caps_deck()
    pins = [pin for pins in benches.PIN_GROUPS.values() for pin in pins]
    assert len(pins) == 43 and len(set(pins)) == 43
    sources = pin_sources(deck)
    assert set(sources) == set(pins)
    assert all(sources[pin].startswith(f"v{pin} {pin} 0 pwl(") for pin in pins)
    assert "vclk clk 0 pulse(" in deck
    assert "sky130_fd_sc_hd__buf" not in deck and "clkbuf" not in deck
    for pin in ["clk", *pins]:
        assert f"fcharge_{pin} charge_{pin} 0 v{pin} 1" in deck


def test_pin_caps_edges_fall_in_quiet_clock_high_halves():
    cycles = benches.pin_cycles()
    waves = benches.pin_waves(cycles, benches.pin_rest_levels())
    for pin, cycle in cycles.items():
        rising_edge = benches.edge(cycle)
        moves = [time for (time, level), (_, before) in zip(waves[pin][1:], waves[pin][:-1]) if level != before]
        moves = [time for time in moves if time > benches.RESET_END]
        assert len(moves) == 2
        window = benches.pin_window(pin, cycles)
        assert moves == pytest.approx([window + benches.PIN_LEAD, window + benches.PIN_LEAD + benches.PIN_WINDOW])
        assert window >= rising_edge + benches.PIN_QUIET
        # Both windows close before the clk pin's falling edge starts.
        assert window + 2 * benches.PIN_WINDOW < rising_edge + benches.PERIOD / 2 - benches.EDGE / 2


def test_pin_caps_shares_a_cycle_only_between_separate_blocks():
    cycles = benches.pin_cycles()
    group_of = {pin: group for group, pins in benches.PIN_GROUPS.items() for pin in pins}
    by_cycle = {}
    for pin, cycle in cycles.items():
        by_cycle.setdefault(cycle, []).append(pin)
    for pins in by_cycle.values():
        groups = [group_of[pin] for pin in pins]
        assert len(groups) == len(set(groups))
        if set(groups) & {"rst_n", "sleep", "se", "we"}:
            assert len(pins) == 1
    assert benches.CLOCK_CYCLE not in by_cycle
    assert benches.CLOCK_CYCLE >= benches.FIRST_COMMAND


def test_pin_caps_resets_last_and_checks_idle_up_to_it():
    cycles = benches.pin_cycles()
    assert cycles["rst_n"] > max(cycle for pin, cycle in cycles.items() if pin != "rst_n")
    deck = benches.pin_caps_deck()
    reset = benches.pin_window("rst_n", cycles)
    for signal in ["xdut.eval", "xdut.wr", "xdut.clr", "xdut.msen", "ready", "xdut.vddp"]:
        line = next(line for line in deck.splitlines() if f" v({signal}) from=" in line)
        assert line.endswith(f"to={reset:.3f}n")


def test_pin_caps_pins_at_rest_high_fall_first():
    rest = benches.pin_rest_levels()
    assert rest["rst_n"] == 1
    assert [rest[f"trim{index}"] for index in range(3)] == [benches.bit(benches.DEFAULT_TRIM, index) for index in range(3)]
    waves = benches.pin_waves(benches.pin_cycles(), rest)
    assert waves["rst_n"][:2] == [(0.0, 0), (benches.RESET_END, 1)]
    for pin, levels in waves.items():
        assert levels[-1][1] == rest[pin] and levels[-2][1] == 1 - rest[pin]


def test_pin_caps_tables_follow_the_loop_and_every_figure_is_printed():
    deck = benches.pin_caps_deck().splitlines()
    loop = next(line for line in deck if line.startswith("foreach pin rst_n")).split()[2:]
    windows = next(line for line in deck if line.startswith("compose window_from")).split()[3:]
    levels = next(line for line in deck if line.startswith("compose rest_level")).split()[3:]
    cycles, rest = benches.pin_cycles(), benches.pin_rest_levels()
    assert windows == [f"{benches.pin_window(pin, cycles):.3f}n" for pin in loop]
    assert levels == [str(rest[pin]) for pin in loop]
    for group, pins in benches.PIN_GROUPS.items():
        low, high = loop.index(pins[0]), loop.index(pins[-1])
        assert loop[low:high + 1] == pins
        assert f"let {group}_cap_ff = max(vecmax(rise_ff[{low},{high}]), vecmax(fall_ff[{low},{high}]))" in deck
    for name in ["clk_cap_ff", *(f"{group}_cap_ff" for group in benches.PIN_GROUPS), "least_cap_ff", "floor_ff",
                 "idle_errors"]:
        assert f'echo "{name} = $&{name}"' in deck


def test_pin_caps_is_one_of_the_decks():
    assert benches.DECKS["pin_caps"] is benches.pin_caps_deck
