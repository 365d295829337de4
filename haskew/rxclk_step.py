"""The rxclk bench's time step and tolerance against a fine reference: its own deck run twice at one
corner, once as committed and once at a 2.5 ps step with ngspice's default tolerance, and the duty
read at the corrector codes where the duty rows sit closest to their limits."""

import sys
from pathlib import Path

from haskew import cores, dcc, spice
from haskew.bench import Corner
from haskew.lane import cpu_seconds

DECK = Path("benches/rxclk.sp")
REFERENCE_OPTIONS = ".options klu"
REFERENCE_STEP = "2.5p"
# Each corner's input duty error at the receive pad (-1 for the bench's full sweep at zero input)
# and the codes compared: the top positive codes at ss, where the largest step lies, and the end
# of the negative codes at sf, where the walk stops out of range with +0.1 UI.
CASES = {"ss": (-1, (28, 29, 30, 31)), "sf": (0.1, (-31,))}
# the bench is to read within this of the reference at every compared code
TOLERANCE_S = 0.2e-12


class StudyError(ValueError):
    pass


def study_deck(template, header, netlist, root, dcd_in_ui, options=None, step=None):
    """The bench deck with the corner's header and netlist, the project's includes by their full
    path, the run's input duty error, and the options line and transient step replaced if given."""
    lines = template.splitlines()
    option_lines = [n for n, line in enumerate(lines) if line.startswith(".options ")]
    tran_lines = [n for n, line in enumerate(lines) if line.startswith("tran ") and line.endswith(" $&t_max")]
    if len(option_lines) != 1 or len(tran_lines) != 1:
        raise StudyError(f"{DECK} must hold one .options line and one 'tran STEP $&t_max' line, "
                         f"not {len(option_lines)} and {len(tran_lines)}")
    body = []
    for number, line in enumerate(lines[1:], 1):
        line = spice.project_path_line(line, root)
        if number == option_lines[0] and options is not None:
            line = options
        elif number == tran_lines[0] and step is not None:
            line = f"tran {step} $&t_max"
        body.append(line)
    # a later .param wins over the deck's own default
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body,
                      f".param dcd_in_ui={dcd_in_ui}"]) + "\n"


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


def run_case(corner, root, dcd_in_ui):
    """Both runs, two at once, each in a folder of its own; the duty tables and CPU seconds."""
    template = (root / DECK).read_text()

    def task(name, options, step):
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = study_deck(template, corner.header, corner.netlist, root, dcd_in_ui, options, step)
        _, cpu = spice.run_measured(deck, folder, name)
        # a run that stopped before a code's edges leaves a line that the table reader refuses
        return dcc.read_table(folder / dcc.TABLE_NAME), cpu

    # the reference is the longer run, so it starts first
    tasks = [lambda: task("reference", REFERENCE_OPTIONS, REFERENCE_STEP), lambda: task("bench", None, None)]
    (reference, reference_cpu), (table, table_cpu) = cores.run_parts(tasks)
    return table, reference, table_cpu, reference_cpu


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
    except (spice.SimulationError, dcc.TableError, StudyError, OSError) as error:
        print(f"rxclk step study failed: {error!r}", file=sys.stderr)
        sys.exit(1)
