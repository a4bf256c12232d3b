"""The conditions each phase of a bench ran at (R6).

Every phase prints one line read back from the simulator itself (temper from a behavioural source,
the supply from the VDD node):

    phase trim: temper 27.000 C, vdd 1.2000 V

and the command exits non-zero unless the trim ran at 27 C and 1.2 V and every measurement phase at
SIGNOFF_TEMP and SIGNOFF_VDD. The line carries no 'name = number', so it is no figure.
"""
import re

TRIM_TEMP, TRIM_VDD = 27.0, 1.2
LINE = re.compile(r"^phase (\w+): temper (-?[0-9.]+) C, vdd ([0-9.]+) V$")


class PhaseError(RuntimeError):
    pass


def phase_line(name, temper, vdd):
    return f"phase {name}: temper {temper:.3f} C, vdd {vdd:.4f} V"


def check_phases(lines, temp, vdd, trimmed=True):
    """lines: what the bench printed. Every 'phase' line must parse; the trim phase must be at
    27 C, 1.2 V, every other phase at (temp, vdd). At least one trim (unless trimmed is False: a
    bench at a fixed word) and one other phase."""
    seen = {"trim": 0, "measure": 0}
    for line in lines:
        if not line.startswith("phase"):
            continue
        m = LINE.match(line.strip())
        if not m:
            raise PhaseError(f"unparsed phase line: {line!r}")
        name, t, v = m.group(1), float(m.group(2)), float(m.group(3))
        want_t, want_v = (TRIM_TEMP, TRIM_VDD) if name == "trim" else (temp, vdd)
        if abs(t - want_t) > 1e-3 or abs(v - want_v) > 1e-3:
            raise PhaseError(f"phase {name} ran at {t} C, {v} V; it should run at {want_t} C, {want_v} V")
        seen["trim" if name == "trim" else "measure"] += 1
    if trimmed and not seen["trim"]:
        raise PhaseError(f"a trim phase and a measurement phase are both needed, saw {seen}")
    if not trimmed and seen["trim"]:
        raise PhaseError("a bench at a fixed word ran a trim phase")
    if not seen["measure"]:
        raise PhaseError(f"a trim phase and a measurement phase are both needed, saw {seen}")
    return True
