"""The rxclk bench against a reference of one transient at a finer step: the bench's three decks at
one corner as committed, then the reference, which runs the whole path from ck1g to the sampling
clocks in one transient at 2.5 ps with ngspice's default tolerance, from the ck1g that the bench's
pad deck trims at that same step; and the duty read at the corrector codes where the
duty rows sit closest to their limits. The comparison holds the bench's replayed periods and its
step together."""

import re
import sys
from pathlib import Path

from haskew import dcc, rxclk, spice
from haskew.bench import Corner
from haskew.lane import cpu_seconds

REFERENCE_DECK = Path("benches/rxclk_full.sp")
REFERENCE_STEP = "2.5p"
# Each corner's input duty error at the receive pad (-1 for the bench's full sweep at zero input)
# and the codes compared: the top positive codes at ss, where the largest step lies, and the end
# of the negative codes at sf, where the walk stops out of range with +0.1 UI.
CASES = {"ss": (-1, (28, 29, 30, 31)), "sf": (0.1, (-31,))}
# the bench is to read within this of the reference at every compared code
TOLERANCE_S = 0.2e-12
SOURCE_HIGH = re.compile(r"^source_high\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class StudyError(ValueError):
    pass


def source_high_ns(log_text):
    """ck1g's last high time in ns, as the pad deck printed it."""
    found = SOURCE_HIGH.findall(log_text)
    if len(found) != 1:
        raise StudyError(f"the pad deck's log holds {len(found)} lines of source_high, not one")
    value = float(found[0])
    if not 0.3 < value < 0.7:
        raise StudyError(f"ck1g's high time of {value} ns is no trimmed high time")
    return value


def reference_deck(template, corner, root, high_ns, sweep_all, step=REFERENCE_STEP):
    """The reference deck at the study's step, with ck1g's high time and the sweep given."""
    if template.count("tran 5p $&t_max") != 1:
        raise StudyError(f"{REFERENCE_DECK} must hold one 'tran 5p $&t_max' line")
    text = template.replace("tran 5p $&t_max", f"tran {step} $&t_max")
    return rxclk.compose(text, corner, root, {"source_high_ns": f"{high_ns:.7f}", "sweep_all": sweep_all})


def compare(table, reference, codes):
    """Each compared code's duty less the reference's, in seconds; a code missing from either fails."""
    differences = {}
    for code in codes:
        for name, record in (("bench", table), ("reference", reference)):
            if code not in record:
                raise StudyError(f"the {name} run read no duty at code {code}")
        differences[code] = table[code] - reference[code]
    return differences


def largest(differences):
    """The difference of largest size, with its sign and code."""
    if not differences:
        raise StudyError("no code was compared")
    code = max(differences, key=lambda key: abs(differences[key]))
    return code, differences[code]


def code_name(code):
    """A figure's name for a signed code: code_p28, code_m31."""
    return f"code_{'m' if code < 0 else 'p'}{abs(code)}"


class Folder:
    """The corner with a folder of its own for one of the study's runs."""

    def __init__(self, corner, folder):
        self.__dict__.update(corner.__dict__)
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)


def run_case(corner, root, dcd_in_ui):
    """The bench, then the reference: the whole path from the ck1g that the bench's pad deck trimmed
    at the reference's step. The duty tables and CPU seconds."""
    pad = (root / rxclk.PAD_DECK).read_text()
    if pad.count(f"tran {REFERENCE_STEP} $&t_end") != 1:
        raise StudyError(f"{rxclk.PAD_DECK} must trim ck1g at the reference's step, {REFERENCE_STEP}")
    bench = Folder(corner, corner.folder / "bench")
    cpu = rxclk.run_chain(bench, root, dcd_in_ui)
    table = dcc.read_table(bench.folder / dcc.TABLE_NAME)
    high_ns = source_high_ns((bench.folder / "pad.log").read_text())
    reference = Folder(corner, corner.folder / "reference")
    deck = reference_deck((root / REFERENCE_DECK).read_text(), reference, root, high_ns, int(dcd_in_ui < -0.5))
    _, reference_cpu = spice.run_measured(deck, reference.folder, "reference")
    # a run that stopped before a code's edges leaves a line that the table reader refuses
    return table, dcc.read_table(reference.folder / dcc.TABLE_NAME), sum(cpu.values()), reference_cpu


def main():
    corner = Corner("rxclk_step")
    if corner.name not in CASES:
        raise StudyError(f"no compared codes at corner {corner.name}; the study runs at {', '.join(CASES)}")
    dcd_in_ui, codes = CASES[corner.name]
    table, reference, table_cpu, reference_cpu = run_case(corner, corner.root, dcd_in_ui)
    differences = compare(table, reference, codes)
    for code in codes:
        name = code_name(code)
        print(f"bench_{name}_ps = {table[code] * 1e12:.3f}")
        print(f"reference_{name}_ps = {reference[code] * 1e12:.3f}")
    code, difference = largest(differences)
    print(f"largest_difference_code = {code}")
    print(f"largest_difference_ps = {difference * 1e12:.3f}")
    print(f"within_tolerance = {int(abs(difference) <= TOLERANCE_S)}")
    # over every code that both runs read, which the walk makes the same codes
    code, difference = largest(compare(table, reference, sorted(set(table) & set(reference))))
    print(f"largest_difference_any_code = {code}")
    print(f"largest_difference_any_ps = {difference * 1e12:.3f}")
    print(f"bench_cpu_s = {table_cpu:.1f}")
    print(f"reference_cpu_s = {reference_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dcc.TableError, rxclk.ReplayError, StudyError, OSError) as error:
        print(f"rxclk step study failed: {error!r}", file=sys.stderr)
        sys.exit(1)
