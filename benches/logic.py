# conv_ctrl around the model, and its reset test, in Icarus

import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kaoringstamp import model  # noqa: E402

LOGIC_BENCH = ROOT / "model/logic_tb.sv"
RESET_BENCH = ROOT / "model/reset_tb.sv"

# Check kinds that logic_tb tallies, each of which must have made comparisons
CHECK_KINDS = ["release", "slow_switch", "fast_switch", "valid_time", "ring_count", "ref_count", "cycles",
               "ring_residue", "ref_residue", "ring_settled", "fast_at_ring_edge", "switch_count", "rearm", "abort",
               "repeat", "ignored", "record", "divider", "div_low", "output_timing", "outputs_known", "log"]
SCENARIOS = 8

FINISH = re.compile(r"\S+: \$finish called at \d+ \(\w+\)$")
GROUP = re.compile(r"group (\w+) cases (\d+) checks (\d+) failures (\d+)$")
FAIL = re.compile(r"fail (\w+) (.+)$")
CHECK = re.compile(r"check (\w+) (\d+) failed (\d+)$")
RESIDUE = re.compile(r"residue (ring|reference) (\S+) to (\S+) periods$")
DIVIDER = re.compile(r"divider fast (\S+) GHz slow (\S+) GHz$")
RECORDS = re.compile(r"aborted records (\d+)$")
SUMMARY = re.compile(r"summary cases (\d+) checks (\d+) failures (\d+)$")
SCENARIO = re.compile(r"scenario (test [01] run [01] ring (?:running|stopped)) unknown (\d+)$")
POWERUP = re.compile(r"powerup unknown (\d+)$")
RESET_SUMMARY = re.compile(r"summary scenarios (\d+) samples (\d+) unknown (\d+)$")


class BenchError(RuntimeError):
    pass


@dataclass
class LogicResult:
    cases: int
    checks: int
    failures: int
    kinds: dict
    groups: dict
    fail_lines: list
    notes: list = field(default_factory=list)


@dataclass
class ResetResult:
    unknowns: int
    samples: int
    scenarios: dict
    powerup: int


def _number(text, line_number):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"line {line_number}: '{text}' is not a number") from None


def read_logic(text):
    """Tallies of logic_tb, with every line accounted for and the totals cross-checked."""
    groups, kinds, fail_lines, notes, summary = {}, {}, [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if match := GROUP.match(line):
            name, *counts = match.groups()
            if name in groups:
                raise BenchError(f"line {number}: group {name} reported twice")
            groups[name] = tuple(int(value) for value in counts)
        elif match := FAIL.match(line):
            fail_lines.append(line)
        elif match := CHECK.match(line):
            name, made, failed = match[1], int(match[2]), int(match[3])
            if name in kinds:
                raise BenchError(f"line {number}: check kind {name} reported twice")
            if failed > made:
                raise BenchError(f"line {number}: {failed} of {made} {name} checks failed")
            kinds[name] = (made, failed)
        elif match := RESIDUE.match(line):
            notes.append(f"{match[1]} residues from {_number(match[2], number):g} to {_number(match[3], number):g} periods")
        elif match := DIVIDER.match(line):
            notes.append(f"divided ring {_number(match[1], number):g} GHz fast, {_number(match[2], number):g} GHz slow")
        elif match := RECORDS.match(line):
            notes.append(f"{match[1]} records closed without done")
        elif match := SUMMARY.match(line):
            if summary is not None:
                raise BenchError(f"line {number}: a second summary line")
            summary = tuple(int(value) for value in match.groups())
        else:
            raise BenchError(f"line {number}: unexpected output {line[:80]!r}")
    if summary is None:
        raise BenchError("logic_tb printed no summary line")
    cases, checks, failures = summary

    # The tallies must add up to the summary
    unknown = sorted(set(kinds) - set(CHECK_KINDS))
    if unknown:
        raise BenchError(f"logic_tb reported check kinds that the bench does not know: {', '.join(unknown)}")
    if sum(made for made, _ in kinds.values()) != checks:
        raise BenchError(f"the check kinds add up to {sum(made for made, _ in kinds.values())} checks, the summary says {checks}")
    if sum(failed for _, failed in kinds.values()) != failures:
        raise BenchError(f"the check kinds add up to {sum(failed for _, failed in kinds.values())} failures, "
                         f"the summary says {failures}")
    if sum(group[0] for group in groups.values()) != cases:
        raise BenchError(f"the groups add up to {sum(group[0] for group in groups.values())} cases, the summary says {cases}")
    if sum(group[1] for group in groups.values()) > checks or sum(group[2] for group in groups.values()) > failures:
        raise BenchError("the groups hold more checks or failures than the summary")
    if len(fail_lines) > failures or (failures and not fail_lines):
        raise BenchError(f"{len(fail_lines)} failure lines for {failures} failures")

    # A kind that made no comparison did not run, and counts as a failure
    for name in CHECK_KINDS:
        made, _ = kinds.get(name, (0, 0))
        if made == 0:
            notes.append(f"check kind {name} made no comparison, counted as one failure")
            failures += 1
    return LogicResult(cases, checks, failures, kinds, groups, fail_lines, notes)


def read_reset(text):
    """Unknown output bits that reset_tb counted after reset, with every line accounted for."""
    scenarios, powerup, summary = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if match := SCENARIO.match(line):
            if match[1] in scenarios:
                raise BenchError(f"line {number}: scenario {match[1]} reported twice")
            scenarios[match[1]] = int(match[2])
        elif match := POWERUP.match(line):
            powerup = int(match[1])
        elif match := RESET_SUMMARY.match(line):
            if summary is not None:
                raise BenchError(f"line {number}: a second summary line")
            summary = tuple(int(value) for value in match.groups())
        else:
            raise BenchError(f"line {number}: unexpected output {line[:80]!r}")
    if summary is None:
        raise BenchError("reset_tb printed no summary line")
    count, samples, unknowns = summary
    if count != SCENARIOS or len(scenarios) != SCENARIOS:
        raise BenchError(f"reset_tb reported {len(scenarios)} scenarios and a summary of {count}, {SCENARIOS} are run")
    if sum(scenarios.values()) != unknowns:
        raise BenchError(f"the scenarios add up to {sum(scenarios.values())} unknown bits, the summary says {unknowns}")
    if samples <= 0:
        raise BenchError("reset_tb took no samples")
    if powerup is None:
        raise BenchError("reset_tb printed no power-up count")
    return ResetResult(unknowns, samples, scenarios, powerup)


def run(folder):
    """Compile and run both testbenches, and read them."""
    folder.mkdir(parents=True, exist_ok=True)
    print("logic: compiling logic_tb around the model at its typical parameters", flush=True)
    program = model.compile_bench("logic_tb", [LOGIC_BENCH], {}, folder / "logic_tb.vvp")
    print("logic: running logic_tb, fixed seed", flush=True)
    print("logic: not run here: the model at other corners or with phase noise, and metastable synchronizers, "
          "which Icarus does not model", flush=True)
    logic = read_logic(model.simulate(program, [], folder / "logic_tb.log"))
    for name, (cases, checks, failures) in logic.groups.items():
        print(f"logic: group {name}, {cases} conversions, {checks} checks, {failures} failed", flush=True)
    for line in logic.fail_lines:
        print(f"logic: {line}", flush=True)
    for name in CHECK_KINDS:
        made, failed = logic.kinds.get(name, (0, 0))
        print(f"logic: check {name}, {made} made, {failed} failed", flush=True)
    for note in logic.notes:
        print(f"logic: {note}", flush=True)

    print("logic: compiling reset_tb, conv_ctrl alone", flush=True)
    program = model.compile_bench("reset_tb", [RESET_BENCH], {}, folder / "reset_tb.vvp")
    print("logic: running reset_tb", flush=True)
    reset = read_reset(model.simulate(program, [], folder / "reset_tb.log"))
    for name, unknowns in reset.scenarios.items():
        print(f"logic: reset with {name}, {unknowns} unknown output bits", flush=True)
    print(f"logic: {reset.samples} samples after reset, and {reset.powerup} unknown bits before it", flush=True)
    if reset.powerup == 0:
        print("logic: no output bit was unknown before reset either, so the reset test did not show that it sees one",
              flush=True)
    return logic, reset


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        logic, reset = run(folder)
    except (model.ModelError, BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"bench time logic: {time.time() - started:.0f} s wall")
    print(f"failures = {logic.failures}")
    print(f"checks = {logic.checks}")
    print(f"reset_unknowns = {reset.unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
