#!/usr/bin/env python3
"""Runs the behavioural model of cam16x16 in Icarus Verilog on the commands of the function and wake decks and
counts the match vectors that differ from the decks' expected ones."""

import argparse
import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import make_benches as benches  # noqa: E402

BUILD = ROOT / "build" / "behavioural"
SOURCES = ["rtl/cam_seq.sv", "rtl/cam16x16_model.sv", "rtl/tb/cam16x16_model_tb.sv"]
LATE_READ = 8.5  # ns after the edge, where run_block reads
SLEEP_FALL = 0.3  # ns after the edge, where the wake deck drops sleep
TIME_LIMIT_S = 60
RESULT = re.compile(r"result (\w+) vectors (\d+) errors (\d+)")


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Bench:
    name: str
    commands: list
    preload: list  # the array's words at time 0, which the decks set as initial conditions
    windowed: bool
    sleep_wave: list = None  # [(time_ns, level)] where the deck drives sleep apart from the commands

    def checked(self):
        return [command for command in self.commands if command.expect is not None]


# COMMAND LISTS
# function_deck() and wake_deck() keep their commands local, so both lists are built here again from the same
# helpers, and compare_with_deck() holds them against the decks' own sources and checks.

def function_bench():
    words = benches.stored_words()
    commands = benches.awake_start()
    commands += [benches.Command(we=1, addr=word, wdata=value) for word, value in enumerate(words)]
    commands += [benches.Command(se=1, key=key, expect=benches.match_vector(words, key))
                 for key in benches.function_keys(words)]
    return Bench("function", commands, [0] * benches.WORDS, windowed=False)


def wake_bench():
    words = benches.wake_words()
    commands, marks = benches.wake_commands(words)
    sleep_wave = [(0.0, 1), (benches.edge(marks["fall_edge"]) + SLEEP_FALL, 0),
                  (benches.edge(marks["request"] - 1) + benches.CHANGE, 1),
                  (benches.edge(marks["entry_fall_edge"]) + SLEEP_FALL, 0)]
    return Bench("wake", commands, words, windowed=False, sleep_wave=sleep_wave)


# DECK COMPARISON

def deck_sources(bench):
    """The source lines that the deck must hold for these commands."""
    if bench.windowed:
        waves = benches.window_waves(bench.commands)
    else:
        waves = benches.input_waves(bench.commands)
        if bench.sleep_wave is not None:
            waves["sleep"] = bench.sleep_wave
    waves["rst_n"] = [(0.0, 0), (benches.RESET_END, 1)]
    return [f"v{name} {name}_src 0 {benches.pwl(levels)}" for name, levels in waves.items()]


def deck_checks(text):
    """[(time_ns, vector)] of the deck's reads at fixed times, in time order."""
    times = dict(re.findall(r"meas tran (\w+)_0 find v\(match0\) at=([\d.]+)n", text))
    vectors = {}
    for name, word, level in re.findall(r"abs\(\((\w+)_(\d+) gt half\) - ([01])\)", text):
        vectors[name] = vectors.get(name, 0) | int(level) << int(word)
    return sorted((round(float(time), 3), vectors[name]) for name, time in times.items())


def compare_with_deck(bench, text):
    lines = set(text.splitlines())
    for source in deck_sources(bench):
        if source not in lines:
            raise CheckError(f"{bench.name}: the deck's {source.split()[0]} differs from the rebuilt commands")
    rebuilt = sorted((round(benches.edge(index) + LATE_READ, 3), command.expect)
                     for index, command in enumerate(bench.commands) if command.expect is not None)
    if deck_checks(text) != rebuilt:
        raise CheckError(f"{bench.name}: the deck's expected vectors differ from the rebuilt commands")


# STIMULUS

def sleep_times(bench):
    """For each command, its sleep level at the edge and when it is applied, in ns after the previous edge."""
    if bench.sleep_wave is None:
        return [(command.sleep, benches.CHANGE) for command in bench.commands]
    times = []
    for index in range(len(bench.commands)):
        start = benches.edge(index - 1) if index else -benches.FIRST_EDGE
        level, when = None, benches.CHANGE
        for time, wave_level in bench.sleep_wave:
            if time < benches.edge(index):
                level = wave_level
                if time > start:
                    when = time - start
        times.append((level, when))
    return times


def stimulus_text(bench_list):
    lines = ["timing " + " ".join(f"{value:g}" for value in (
        benches.PERIOD, benches.FIRST_EDGE, benches.RESET_END, benches.CHANGE, benches.SETUP, benches.SLEEP_SETUP,
        benches.HOLD, LATE_READ, benches.STROBE))]
    for bench in bench_list:
        lines.append(f"bench {bench.name} {len(bench.commands)} {int(bench.windowed)} {benches.FIRST_COMMAND}")
        lines.append(" ".join(f"{word:04x}" for word in bench.preload))
        for command, (sleep, sleep_ns) in zip(bench.commands, sleep_times(bench)):
            checked = command.expect is not None
            lines.append(f"{sleep} {sleep_ns:g} {command.se} {command.we} {command.key:04x} {command.addr:x} "
                         f"{command.wdata:04x} {int(checked)} {command.expect if checked else 0:04x}")
    lines.append("end")
    return "\n".join(lines) + "\n"


# SIMULATION

def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"{command[0]} timed out after {TIME_LIMIT_S} s") from error
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(stimulus, out):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} not found")
    image = out / "cam16x16_model_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(ROOT / path) for path in SOURCES],
        out / "compile.log")
    return run(["vvp", "-n", str(image), f"+stimulus={stimulus}"], out / "simulation.log")


def read_results(output, bench_list):
    """{bench: (vectors, errors)}; every bench must report once, with a vector for each checked command."""
    results = {}
    for line in output.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.fullmatch(line.strip())
        if match is None:
            raise CheckError(f"garbled result line: {line.strip()!r}")
        name, vectors, errors = match.group(1), int(match.group(2)), int(match.group(3))
        if name in results:
            raise CheckError(f"two results for the {name} bench")
        results[name] = (vectors, errors)
    for bench in bench_list:
        if bench.name not in results:
            raise CheckError(f"no result for the {bench.name} bench")
        if results[bench.name][0] != len(bench.checked()):
            raise CheckError(f"{bench.name}: {results[bench.name][0]} vectors read, "
                             f"{len(bench.checked())} expected")
    if set(results) != {bench.name for bench in bench_list}:
        raise CheckError(f"results for unknown benches: {sorted(set(results) - {b.name for b in bench_list})}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for the stimulus, image and logs")
    args = parser.parse_args(argv)

    bench_list = [function_bench(), wake_bench()]
    compare_with_deck(bench_list[0], benches.function_deck())
    compare_with_deck(bench_list[1], benches.wake_deck())

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    stimulus = out / "stimulus.txt"
    stimulus.write_text(stimulus_text(bench_list))
    output = simulate(stimulus, out)
    for line in output.splitlines():
        if line.startswith("WRONG"):
            print(line)
    results = read_results(output, bench_list)

    for name, (vectors, errors) in results.items():
        print(f"{name}: {vectors} vectors, {errors} wrong")
    print(f"vectors = {sum(vectors for vectors, _ in results.values())}")
    print(f"errors = {sum(errors for _, errors in results.values())}")
    return 1 if any(errors for _, errors in results.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        sys.exit(f"behavioural_check: {error}")
