#!/usr/bin/env python3
"""Control logic against the model"""

import math
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mikshape_model as model  # noqa: E402

RTL = ["rtl/mikshape_sequencer.sv", "rtl/mikshape_dwa.sv", "rtl/mikshape_sar2.sv",
       "rtl/mikshape_code.sv", "rtl/mikshape_ctrl.sv"]
CYCLES = 20
SAMPLE = 5
SEED = 1

# Cycle offsets from the stage-1 sampling edge (line k of a conversion)
STEP_LINES = (1, 2, 3)
HOLD_LINE = 4
STAGE2_LINES = tuple(range(15, 23))
CODE_LINE = 23

TONE_AMPLITUDE = 0.891251
TONE_PHASE = math.radians(33.4)
DC_LEVELS = (0.0, 0.3, 0.6, -0.3, -0.6, 0.123, -0.77, 0.999, -0.999, 1.05, -1.05)

LOG_LINE = re.compile(r"(\d+) ([01xz]{7}) ([01xz]{7}) ([01xz]{3}) ([01xz]{3}) ([01xz]{3}) ([01xz]{8}) "
                      r"([01xz]{10}) ([01xz])")
RESET_LINE = re.compile(r"reset test: (\d+) unknown output bits over (\d+) scans")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    """Levels that rising edge k samples and comparator outputs that falling edge k takes."""

    rst_n: int
    dwa_en: int
    dwa_mode: int
    comp1: int = 0
    comp2: int = 0
    glitch: int = 0

    def text(self):
        return f"{self.rst_n} {self.dwa_en} {self.dwa_mode} {self.comp1} {self.comp2} {self.glitch}"


@dataclass(frozen=True)
class Row:
    """One cycle of the log; None marks a value with X or Z in it."""

    up1: int | None
    dn1: int | None
    pointer_p: int | None
    pointer_n: int | None
    d1_hold: int | None
    d2: int | None
    dout: int | None
    dvalid: int | None


@dataclass
class Result:
    mismatches: set = field(default_factory=set)
    checked: int = 0
    codes: int = 0
    notes: list = field(default_factory=list)

    def fail(self, key, note):
        self.mismatches.add(key)
        self.notes.append(note)


def positions(lines):
    """(run, cycle) after each rising edge, or None while reset is sampled."""
    result = []
    run = 0
    cycle = None
    for line in lines:
        if not line.rst_n:
            cycle = None
        elif cycle is None:
            run += 1
            cycle = 0
        else:
            cycle = (cycle + 1) % CYCLES
        result.append(None if cycle is None else (run, cycle))
    return result


def conversion_starts(lines):
    timeline = positions(lines)
    return [k for k, place in enumerate(timeline) if place and place[1] == SAMPLE], timeline


class Stimulus:
    """Per-cycle levels, built segment by segment, with the input source of each line."""

    def __init__(self):
        self.lines = []
        self.sources = []
        self.rst_n = 0
        self.dwa_en = 1
        self.dwa_mode = 0
        self.source = None
        self.cycle = None

    def hold(self, count=1, glitch=0):
        for _ in range(count):
            line = Line(self.rst_n, self.dwa_en, self.dwa_mode, glitch=glitch)
            if not line.rst_n:
                self.cycle = None
            elif self.cycle is None:
                self.cycle = 0
            else:
                self.cycle = (self.cycle + 1) % CYCLES
            self.lines.append(line)
            self.sources.append(self.source)

    def until(self, position):
        """Add lines until the last one is at the given cycle position."""
        if self.cycle is None:
            raise BenchError("no cycle position while reset is held")
        self.hold()
        while self.cycle != position:
            self.hold()

    def conversions(self, count):
        self.hold(CYCLES * count)


def build_stimulus():
    """Random, DC and tone inputs, both modes, and changes at every cycle position."""
    rng = random.Random(SEED)
    stimulus = Stimulus()

    # Start from reset with random decisions
    stimulus.hold(3)
    stimulus.rst_n = 1
    for mode in (0, 1):
        stimulus.dwa_en, stimulus.dwa_mode = 1, mode
        stimulus.conversions(700)
    stimulus.dwa_en = 0
    for mode in (0, 1):
        stimulus.dwa_mode = mode
        stimulus.conversions(100)

    # Change both levels at random cycles
    stimulus.dwa_en = 1
    for _ in range(400):
        stimulus.until(rng.randrange(CYCLES))
        stimulus.dwa_en = rng.getrandbits(1) if rng.random() < 0.3 else 1
        stimulus.dwa_mode = rng.getrandbits(1)

    # Hold DC inputs in each mode
    for dwa_en, mode in ((1, 0), (1, 1), (0, 0)):
        stimulus.dwa_en, stimulus.dwa_mode = dwa_en, mode
        for level in DC_LEVELS:
            stimulus.source = level
            stimulus.conversions(20 if dwa_en else 10)

    # Convert the tone at 3fs/8
    for mode in (0, 1):
        stimulus.dwa_en, stimulus.dwa_mode = 1, mode
        stimulus.source = "tone"
        stimulus.conversions(64)
    stimulus.source = None

    # Change each level at every cycle position
    for mode in (0, 1):
        stimulus.dwa_en, stimulus.dwa_mode = 1, mode
        stimulus.conversions(3)
        for position in range(CYCLES):
            for _ in range(2):
                stimulus.until(position)
                stimulus.dwa_en ^= 1
                stimulus.conversions(3)
            for _ in range(2):
                stimulus.until(position)
                stimulus.dwa_mode ^= 1
                stimulus.conversions(3)

            # Drop reset here, and release it where the cut frame would be at 3p + 2 (mod 20)
            stimulus.until(position)
            stimulus.rst_n = 0
            stimulus.hold(1 + 2 * position % CYCLES)
            stimulus.rst_n = 1
            stimulus.conversions(4)

            # Pulse reset across a falling edge only
            stimulus.until(position)
            stimulus.hold(glitch=1)
            stimulus.conversions(1)
    stimulus.conversions(2)
    return stimulus


def ideal_parameters():
    return model.Parameters(
        unit=19.85e-15, unit_sigma=0.0, cf=39.7e-15, parasitic=73e-15, unit2=5.4e-15, unit2_sigma=0.0,
        parasitic2=36e-15, comparator_offset_sigma=0.0, comparator_noise=0.0, residue_gain_error=0.0,
        amplifier_offset_sigma=0.0, noise_rest=0.0, temperature=300.15, aperture=0.0, residue_swing=0.7,
        sample_rate=5e6, vrefp=1.4, vrefn=0.4, vcm=0.9).ideal()


def add_decisions(stimulus, seed=SEED):
    """Random comparator outputs, then the model's ideal decisions where an input is given."""
    rng = random.Random(seed + 1)
    lines = [replace(line, comp1=rng.getrandbits(1), comp2=rng.getrandbits(1)) for line in stimulus.lines]
    starts, _ = conversion_starts(lines)

    driven = []
    tone_index = 0
    for k in starts:
        source = stimulus.sources[k]
        if source is None:
            continue
        if source == "tone":
            source = TONE_AMPLITUDE * math.sin(2 * math.pi * 3 / 8 * tone_index + TONE_PHASE)
            tone_index += 1
        driven.append((k, source))
    if not driven:
        return lines

    ideal = model.convert(np.array([value for _, value in driven]), ideal_parameters(), None)
    for (k, _), decisions, d2 in zip(driven, ideal["decisions"], ideal["d2"]):
        for offset, c in zip(STEP_LINES, decisions):
            if k + offset < len(lines):
                lines[k + offset] = replace(lines[k + offset], comp1=int(c))
        for bit, offset in enumerate(STAGE2_LINES):
            if k + offset < len(lines):
                lines[k + offset] = replace(lines[k + offset], comp2=1 - (int(d2) >> (7 - bit) & 1))
    return lines


def read_stimulus(text):
    lines = []
    for number, entry in enumerate(text.splitlines()):
        fields = entry.split()
        if len(fields) != 6 or any(value not in ("0", "1") for value in fields):
            raise BenchError(f"stimulus line {number + 1} cannot be read: {entry!r}")
        lines.append(Line(*(int(value) for value in fields)))
    return lines


def parse_bits(text):
    return None if re.search("[xz]", text) else int(text, 2)


def parse_log(text, expected):
    """Rows of the harness log; a garbled, short or unterminated log raises BenchError."""
    rows = []
    lines = text.splitlines()
    if not lines or lines[-1].strip() != f"end {expected}":
        raise BenchError(f"log does not end with 'end {expected}'")
    for number, line in enumerate(lines[:-1]):
        match = LOG_LINE.fullmatch(line.strip())
        if not match or int(match.group(1)) != number:
            raise BenchError(f"log line {number + 1} cannot be read: {line!r}")
        rows.append(Row(*(parse_bits(match.group(index)) for index in range(2, 10))))
    if len(rows) != expected:
        raise BenchError(f"log has {len(rows)} cycles, expected {expected}")
    return rows


def stage2_code(bits):
    return sum((1 - c) << (7 - j) for j, c in enumerate(bits))


def compare(lines, rows):
    """Compare every conversion of the log with the model's pointer memory and output code."""
    if len(rows) != len(lines):
        raise BenchError(f"{len(rows)} log rows for {len(lines)} stimulus lines")
    starts, timeline = conversion_starts(lines)
    result = Result()
    memory = None
    run = None
    valid_at = set()

    def unbroken(first, last):
        return last < len(lines) and all(place is not None and place[0] == timeline[first][0]
                                         for place in timeline[first:last + 1])

    for k in starts:
        if not unbroken(k, k + STEP_LINES[-1]):
            continue
        if timeline[k][0] != run:
            run = timeline[k][0]
            memory = model.PointerMemory()

        decisions = [lines[k + offset].comp1 for offset in STEP_LINES]
        expected = memory.conversion(decisions, dwa_en=bool(lines[k].dwa_en), even=bool(lines[k].dwa_mode))
        mode = f"dwa_en {lines[k].dwa_en} dwa_mode {lines[k].dwa_mode}"
        result.checked += 1

        # Check the start pair and the cleared arrays
        row = rows[k]
        if (row.pointer_p, row.pointer_n) != expected.start or row.up1 != 0 or row.dn1 != 0:
            result.fail(k, f"conversion at cycle {k} ({mode}): start {row.pointer_p, row.pointer_n}, "
                           f"expected {expected.start}")

        # Check each step's selection and the end pair
        for step, offset in enumerate(STEP_LINES):
            row = rows[k + offset]
            if (row.up1, row.dn1) != (expected.up[step], expected.dn[step]):
                result.fail(k, f"conversion at cycle {k} ({mode}) step {step + 1}: up1 {row.up1} dn1 {row.dn1}, "
                               f"expected {expected.up[step]} {expected.dn[step]}")
        row = rows[k + STEP_LINES[-1]]
        if (row.pointer_p, row.pointer_n) != expected.end:
            result.fail(k, f"conversion at cycle {k} ({mode}): end {row.pointer_p, row.pointer_n}, "
                           f"expected {expected.end}")
        if row.up1 is None or row.dn1 is None or row.up1 | row.dn1 != 0x7F or row.up1 & row.dn1:
            result.fail(k, f"conversion at cycle {k}: units not used exactly once")

        # Check D1 in its holding register
        if unbroken(k, k + HOLD_LINE) and rows[k + HOLD_LINE].d1_hold != expected.d1:
            result.fail(k, f"conversion at cycle {k}: D1 {rows[k + HOLD_LINE].d1_hold}, expected {expected.d1}")

        # Check D2 and the output code
        if unbroken(k, k + STAGE2_LINES[-1]):
            d2 = stage2_code([lines[k + offset].comp2 for offset in STAGE2_LINES])
            if rows[k + STAGE2_LINES[-1]].d2 != d2:
                result.fail(k, f"conversion at cycle {k}: D2 {rows[k + STAGE2_LINES[-1]].d2}, expected {d2}")
            if unbroken(k, k + CODE_LINE):
                valid_at.add(k + CODE_LINE)
                row = rows[k + CODE_LINE]
                code = model.dout(expected.d1, d2)
                result.codes += 1
                if row.dvalid != 1 or row.dout != code:
                    result.fail(k, f"conversion at cycle {k}: dvalid {row.dvalid} dout {row.dout}, expected {code}")

    # Allow DVALID only one cycle after each code write
    for index, row in enumerate(rows):
        if index not in valid_at and row.dvalid != 0:
            result.fail(("dvalid", index), f"dvalid {row.dvalid} at cycle {index}, expected 0")
    return result


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, name):
    try:
        process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} failed: {error}") from error
    (folder / f"{name}.out").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {process.returncode}:\n{process.stderr[-2000:]}")
    return process.stdout


def build(folder, top, harness):
    target = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-s", top, "-o", str(target)] + RTL + [harness],
        folder, f"{top}_build")
    return target


def read_reset_result(output):
    """Unknown output bits and scans from the reset test's output."""
    matches = [RESET_LINE.fullmatch(line.strip()) for line in output.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1 or int(matches[0].group(2)) == 0:
        raise BenchError("the reset test printed no result")
    return int(matches[0].group(1)), int(matches[0].group(2))


def reset_test(folder):
    """Sum of the output bits left unknown after reset over three reset lengths."""
    program = build(folder, "logic_reset_tb", "tb/logic_reset_tb.sv")
    total = 0
    for reset_cycles in (1, 2, 3):
        output = run(["vvp", "-n", str(program), f"+seed={SEED + reset_cycles}",
                      f"+reset_cycles={reset_cycles}", "+cycles=400"], folder, f"reset_{reset_cycles}")
        unknown, scans = read_reset_result(output)
        print(f"logic: reset held {reset_cycles} cycles, {unknown} unknown output bits over {scans} scans",
              flush=True)
        total += unknown
    return total


def main():
    folder = work_folder()
    try:
        print("logic: building the stimulus from the model", flush=True)
        stimulus = build_stimulus()
        lines = add_decisions(stimulus)
        stimulus_path = folder / "stimulus.txt"
        log_path = folder / "logic.log"
        stimulus_path.write_text("".join(line.text() + "\n" for line in lines))
        if log_path.exists():
            log_path.unlink()

        print(f"logic: running {len(lines)} cycles in Icarus", flush=True)
        program = build(folder, "logic_tb", "tb/logic_tb.sv")
        run(["vvp", "-n", str(program), f"+stimulus={stimulus_path}", f"+log={log_path}"], folder, "logic_tb")
        if not log_path.exists():
            raise BenchError("the harness wrote no log")
        rows = parse_log(log_path.read_text(), len(lines))

        print("logic: comparing with the model", flush=True)
        result = compare(lines, rows)
        for note in result.notes[:20]:
            print(f"  mismatch: {note}")
        print(f"logic: {result.codes} output codes compared", flush=True)

        print("logic: running the reset test", flush=True)
        unknown = reset_test(folder)
    except (BenchError, model.ModelError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"mismatches = {len(result.mismatches)}")
    print(f"conversions_checked = {result.checked}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
