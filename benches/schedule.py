"""Line schedule of the sequencer against the time points of the benches."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# outputs of hinlog_seq that reach the column's switches
SWITCH_OUTPUTS = ("sel", "cal", "az", "amp", "calen")


class ScheduleError(Exception):
    pass


def rtl_switch_cycles(text):
    """Cycles of the output case statement that move a switch line, with the lines each moves."""
    match = re.search(r"case\s*\(\s*next_cycle\s*\)(.*?)endcase", text, re.S)
    if not match:
        raise ScheduleError("no case (next_cycle) block in the sequencer")
    cycles = {}
    for label, body in re.findall(r"6'd(\d+)\s*:\s*(begin.*?end|[^;]*;)", match.group(1), re.S):
        moved = set(re.findall(r"\b(\w+)\s*<=", body)) & set(SWITCH_OUTPUTS)
        if moved:
            cycles[int(label)] = moved
    if not cycles:
        raise ScheduleError("the case block moves no switch line")
    return cycles


def rtl_line_cycles(text):
    """Cycles in a line, from the width of the cycle counter."""
    match = re.search(r"logic\s*\[(\d+):0\]\s*cycle\s*;", text)
    if not match:
        raise ScheduleError("no cycle counter in the sequencer")
    return 2 ** (int(match.group(1)) + 1)


def timepoint_cycles(text):
    """Cycles named by the .param lines of the time-point subcircuit."""
    names = {}
    for name, value in re.findall(r"^\.param\s+(\w+)_cycle\s*=\s*(\d+)", text, re.M):
        names[name] = int(value)
    needed = {"select", "amp", "cal"}
    if set(names) != needed:
        raise ScheduleError(f"time points name cycles {sorted(names)}, expected {sorted(needed)}")
    return names


def instance_parameters(text, name="xtimepoints"):
    """Parameters of the time-point instance in a stimulus file, as written."""
    match = re.search(rf"^{name}\s+hinlog_timepoints\s+(.*)$", text, re.M)
    if not match:
        raise ScheduleError(f"no {name} instance of hinlog_timepoints")
    return dict(re.findall(r"(\w+)=\{([^}]*)\}", match.group(1)))


def cosim_delay(text):
    match = re.search(r"d_cosim\b.*\bdelay=(\d+(?:\.\d+)?)n", text)
    if not match:
        raise ScheduleError("no d_cosim delay in the sequencer's bench model")
    return float(match.group(1)) * 1e-9


def evaluate(expression, names):
    """A parameter expression of numbers with SPICE suffixes n and u, known names, + and *."""
    scale = {"n": "e-9", "u": "e-6", "": ""}
    tokens = re.findall(r"\s*(?:(\d+(?:\.\d+)?)([nu]?)(?![\w.])|([A-Za-z_]\w*)|([-+*()]))", expression)
    if "".join(re.findall(r"\S", expression)) != "".join("".join(token) for token in tokens):
        raise ScheduleError(f"cannot read the expression {expression!r}")
    text = ""
    for number, suffix, name, operator in tokens:
        if name and name not in names:
            raise ScheduleError(f"unknown name {name!r} in {expression!r}")
        text += f"{number}{scale[suffix]}" if number else f"({names[name]!r})" if name else operator
    return eval(text, {"__builtins__": {}}, {})


def check(rtl, timepoints, sequencer, reduced, tclk=488.28125e-9):
    """Every way in which the time points and the schedule part, as a list of sentences."""
    problems = []
    switch = rtl_switch_cycles(rtl)
    marked = timepoint_cycles(timepoints)
    if set(switch) != set(marked.values()):
        problems.append(f"the sequencer moves switch lines at cycles {sorted(switch)}, "
                        f"the time points mark {sorted(marked.values())}")
    amp_cycle = marked.get("amp")
    if amp_cycle is not None and not {"az", "amp"} <= switch.get(amp_cycle, set()):
        problems.append(f"cycle {amp_cycle} of the time points does not end auto-zero in the sequencer")

    line = rtl_line_cycles(rtl) * tclk
    start = 6.5 * tclk + cosim_delay(sequencer)
    placed = instance_parameters(sequencer)
    for key, wanted in (("first", start), ("line", line)):
        if key not in placed or abs(evaluate(placed[key], {}) - wanted) > 1e-15:
            problems.append(f"the sequencer's time points have {key} = {placed.get(key)}, "
                            f"the schedule gives {wanted!r}")

    # the reduced column runs 16-cycle lines from ta, its own PWL sources on the same cycles
    placed = instance_parameters(reduced)
    names = {}
    for name in ("tclk", "ta"):
        match = re.search(rf"^\.param\s+{name}=(\S+)", reduced, re.M)
        if not match:
            raise ScheduleError(f"the reduced column sets no {name}")
        names[name] = evaluate(match.group(1), names)
    for key, wanted in (("first", names["ta"]), ("line", 16 * tclk)):
        if key not in placed or abs(evaluate(placed[key], names) - wanted) > 1e-15:
            problems.append(f"the reduced column's time points have {key} = {placed.get(key)}, "
                            f"its lines give {wanted!r}")
    for cycle in (marked.get("amp"), marked.get("cal")):
        if cycle is not None and f"{{ta+{cycle}*tclk}}" not in reduced:
            problems.append(f"the reduced column has no edge at cycle {cycle}")
    return problems


def main():
    read = lambda path: (ROOT / path).read_text()
    problems = check(read("rtl/hinlog_seq.sv"), read("benches/timepoints.inc"),
                     read("benches/sequencer.inc"), read("benches/reduced_column.inc"))
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
