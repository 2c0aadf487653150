# ==============================================================================
# cpu.py                      CPU time of a bench by group
# ==============================================================================
import re
import resource
import time
from contextlib import contextmanager

OPERATING_POINTS = "operating_points"
OTHER            = "other"

# Lines of an ngspice rusage report. Its times are wall-clock seconds, which
# a loaded machine stretches against the process's CPU time.
REPORT = {
    "total":     r"Total analysis time \(seconds\) = (\S+)",
    "transient": r"Transient analysis time = (\S+)",
    "ac":        r"AC analysis time = (\S+)",
}


def seconds():
    """CPU seconds of this process and of its finished child processes."""
    return time.process_time() + child_seconds()


def child_seconds():
    """CPU seconds of this process's finished child processes."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# ngspice reports
# ------------------------------------------------------------------------------

SPAN_END = "rusage span ends"


def with_reports(control):
    """A control block with an rusage report before each reset and at its end.

    A reset clears ngspice's analysis times, so the report before it is the
    only record of the analyses since the last one. An echoed line closes
    each span, so a report that the deck asks for itself changes nothing.
    """
    lines = []
    for line in control.strip().splitlines():
        if line.strip().lower() == "reset":
            lines += ["rusage all", f"echo {SPAN_END}"]
        lines.append(line)
    return "\n".join(lines + ["rusage all", f"echo {SPAN_END}"])


def operating_point_seconds(log):
    """Wall-clock seconds of an ngspice log spent in operating points and DC sweeps.

    The last report before each span's end gives the span's total analysis
    time, and that time less its transient and AC times is the time of its
    DC solutions, each transient's initial one included.
    """
    spans = re.split(rf"(?m)^{SPAN_END}\s*$", log)
    if len(spans) < 2:
        raise ValueError("the log holds no rusage report")
    spent = 0.0
    for span in spans[:-1]:
        values = {}
        for key, pattern in REPORT.items():
            found = re.findall(rf"(?m)^{pattern}\s*$", span)
            if not found:
                raise ValueError(f"an rusage report lacks its line '{pattern.split(chr(92))[0].strip()}'")
            try:
                values[key] = float(found[-1])
            except ValueError:
                raise ValueError(f"an rusage line reads {found[-1]!r}") from None
        total, transient, ac = values["total"], values["transient"], values["ac"]
        if min(total, transient, ac) < 0 or transient + ac > total * (1 + 1e-6) + 1e-6:
            raise ValueError(f"an rusage report gives {transient} s of transient and {ac} s of AC "
                             f"analysis within {total} s")
        spent += total - transient - ac
    return spent


# ------------------------------------------------------------------------------
# Ledger
# ------------------------------------------------------------------------------

class Ledger:
    """CPU time by named group; the DC solutions of every ngspice run form a group of their own."""

    def __init__(self, clock=seconds):
        self.clock = clock
        self.spent = {}
        self.points = {}
        self.stack = []
        self.since = None

    def _charge(self):
        now = self.clock()
        if self.stack and self.since is not None:
            name = self.stack[-1]
            self.spent[name] = self.spent.get(name, 0.0) + now - self.since
        self.since = now
        return now

    @contextmanager
    def group(self, name):
        """Charge the time spent inside the block to name (innermost group wins)."""
        if not name or name in (OPERATING_POINTS, OTHER):
            raise ValueError(f"{name!r} is no group name")
        self._charge()
        self.stack.append(name)
        try:
            yield
        finally:
            self._charge()
            self.stack.pop()

    def start(self, name):
        """Charge what follows to name, in place of the current group, until the next start."""
        if not name or name in (OPERATING_POINTS, OTHER):
            raise ValueError(f"{name!r} is no group name")
        self._charge()
        if self.stack:
            self.stack[-1] = name
        else:
            self.stack.append(name)

    def run(self, log, cpu_seconds, wall_seconds):
        """Book the DC solutions of one finished ngspice run under the group it ran in.

        Their share of the run's wall-clock time is taken as their share of
        its CPU time.
        """
        if not (cpu_seconds >= 0 and wall_seconds > 0):
            raise ValueError(f"a run of {cpu_seconds} CPU seconds in {wall_seconds} s")
        share = operating_point_seconds(log) / wall_seconds
        if share > 1.05:
            raise ValueError(f"the log gives {share:.2f} of the run's wall-clock time to operating points")
        name = self.stack[-1] if self.stack else OTHER
        self.points[name] = self.points.get(name, 0.0) + min(share, 1.0) * cpu_seconds

    def figures(self):
        """Minutes by group, the DC solutions and the rest, and their sum as cpu_minutes."""
        total = self._charge()
        spent = dict(self.spent)
        spent[OTHER] = total - sum(self.spent.values())
        result = {}
        for name, value in spent.items():
            points = self.points.get(name, 0.0)
            if points > value + 1.0:
                raise ValueError(f"group {name}: {points:.1f} s of operating points within {value:.1f} s")
            result[f"cpu_{name}_minutes"] = max(value - points, 0.0) / 60
        result[f"cpu_{OPERATING_POINTS}_minutes"] = sum(self.points.values()) / 60
        result["cpu_minutes"] = total / 60
        return result


LEDGER = Ledger()


def group(name):
    return LEDGER.group(name)


def start(name):
    LEDGER.start(name)


def report():
    """The bench's CPU figures, ready to print."""
    return LEDGER.figures()
