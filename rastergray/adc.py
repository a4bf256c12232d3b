"""The whole converter in one ngspice process: deck writing, trim-word pins, supply and temperature
per phase, DC sweeps and transients of the photocurrent.

The deck is the corner header (signoff's $SIGNOFF_HEADER, or one of rastergray.deck's for make
targets), the leaf blocks ($SIGNOFF_NETLIST or the ip/ files), the level above (ip/rastergray.spice),
the bench-side include and the bench's own sources. Because the circuit is parsed once, a mismatch
sample keeps one draw through its trim and its measurement.
"""
import os

from .linearity import LSB, MeasurementError, Sweep, codes_from_voltages, transitions
from .ngshared import NgSpice
from .sweep import ContinuedSweep, Record
from .phases import TRIM_TEMP, TRIM_VDD, phase_line
from .trim import I_HI, I_LO, TARGET, UNIT, production_trim, word_bits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI_DIR = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/osdi")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OUTPUTS = ["g5", "g4", "g3", "g2", "g1", "g0"]
FINE = LSB / 32           # the step of the static sweeps (R1)
READ_STEPS = round((I_HI - I_LO) / FINE)      # a trim read's steps from I_LO to I_HI (22)
READ_STEP = (I_HI - I_LO) / READ_STEPS        # 0.0318 LSB
READ_LEAD = 8                                 # steps of a trim read's approach below I_LO
PD_EDGE = 10e-9           # photocurrent edges in transients


LEAF_BLOCKS = ("rg_conveyor", "rg_bitcell", "rg_term", "rg_selbias", "rg_refmirror", "rg_trimdac")


def defined_subckts(path):
    """Names of the subcircuits that a netlist file defines (lower case)."""
    with open(path) as f:
        return {ln.split()[1].lower() for ln in f if ln.lower().startswith(".subckt")}


def deck_text(header, netlist):
    """The bench's deck around the macro. The netlist signoff gives ($SIGNOFF_NETLIST) holds the
    bench's own block (rg_bitcell, schematic or extracted); each leaf block that it does not define
    comes from its schematic in ip/. Ipd is the photocurrent (a sink out of IIN); its PWL is set
    per transient by alter. The supply, the trim pins and the reference carry a PWL too, constant
    unless a power-up transient sets it."""
    have = defined_subckts(netlist)
    rest = [os.path.join(ROOT, "ip", b + ".spice") for b in LEAF_BLOCKS if b not in have]
    lines = [
        "* rastergray bench deck (written by rastergray.adc)",
        f".include {header}",
        f".include {netlist}",
    ] + [f".include {p}" for p in rest] + [
        f".include {os.path.join(ROOT, 'ip', 'rastergray.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'rg_bench.inc')}",
        f".include {STDCELL}",
        # ngspice's own order for a point that does not converge: dynamic gmin stepping, then
        # source stepping (source stepping alone failed on points past full scale).
        # rshunt: 1 GOhm from every node to ground. With the third revision's regulated drains
        # (twelve loops beside the reference mirror's thirteen) cold points of the whole converter
        # failed gmin and source stepping and fell back on ngspice's transient operating point
        # after a minute of stepping, so that a mismatch sample's trim ran past 20 minutes; with
        # the shunt source stepping reaches them (doc/failures.md, Cold operating points). It
        # leaks up to 1.3 nA into a node; what it moves is measured there (on the cell bench up to
        # 0.14 % of Iref; 10 GOhm moved 0.014 % but left the cold points at ss_cold failing).
        ".options method=gear reltol=1e-4 rshunt=1e9",
        "Vvdd VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})",
        "Ipd IIN 0 dc 0 pwl(0 0 1 0)",
        "Xpd IIN 0 rg_pd cpd=3p",
        "Xiref VDD IREF 0 rg_iref iref=10u",
    ]
    for i in range(5):
        lines.append(f"Vt{4 - i} TRIM{4 - i} 0 dc 0 pwl(0 0 1 0)")
    lines.append("Xdut VDD 0 IIN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G5 G4 G3 G2 G1 G0 rastergray")
    for g in OUTPUTS:
        lines.append(f"Xl{g} {g.upper()} VDD 0 rg_gload")
    lines += ["Btemp tsense 0 V=temper", ".end"]
    return "\n".join(lines) + "\n"


class Converter(ContinuedSweep):
    """The whole converter in one ngspice process; the static sweeps are uniform sweeps of Ipd by DC
    continuation, crossed by the transient staircase where continuation fails (ContinuedSweep)."""

    SOURCE = "ipd"

    def __init__(self, workdir, header, netlist, log=print):
        self.workdir = workdir
        self.log = log
        os.makedirs(workdir, exist_ok=True)
        self.ng = NgSpice(os.path.join(workdir, "ngspice.log"))
        for cmd in ["set num_threads=1", "set ngbehavior=hsa"] + [
                f"osdi {os.path.join(OSDI_DIR, f)}" for f in OSDI]:
            self.ng.cmd(cmd)
        # No optran command: with it set, every point of a DC sweep went through gmin stepping (62
        # points at 1/32 LSB took 600 s instead of 8 s, none of them needing stepping without it).
        # ngspice's own transient operating point stays its last fallback, so every source's PWL
        # holds its DC value before an analysis (ContinuedSweep._prepare). A point that needs
        # stepping is crossed by the transient staircase (rastergray.sweep).
        text = deck_text(header, netlist)
        with open(os.path.join(workdir, "bench.sp"), "w") as f:
            f.write(text)
        self.ng.load(text)
        self.vdd = None
        self.temp = None
        self.word = None
        self.t63_readings = {}
        self.record = Record()  # DC points, windows and stairs of the static sweeps, and the
                                # reported points that came from stepping (R1)

    # --- conditions -----------------------------------------------------------------------------
    def fresh(self):
        """Throw away the solutions of earlier analyses (ngspice's reset; the mismatch draw stays)
        and set the temperature, supply and trim word again, so that an analysis's cold first
        point starts from the same place whatever ran before it. The plots of earlier analyses
        go too (a run of many windows otherwise held gigabytes: every node is saved)."""
        self.ng.cmd("destroy all")
        self.ng.cmd("reset")
        if self.vdd is not None:
            self.ng.cmd(f"option temp={self.temp}")
            self.ng.cmd(f"alter vvdd dc={self.vdd}")
        if self.word is not None:
            self.set_word(self.word)

    def set_conditions(self, temp, vdd):
        self.ng.cmd(f"option temp={temp}")
        self.ng.cmd(f"alter vvdd dc={vdd}")
        self.vdd = vdd
        self.temp = temp
        if self.word is not None:
            self.set_word(self.word)

    def set_word(self, word):
        for i, b in enumerate(word_bits(word)):
            self.ng.cmd(f"alter vt{4 - i} dc={b * self.vdd}")
        self.word = word

    def report_phase(self, name, at=0):
        """Print the temperature and supply that the last analysis really ran at, read at its
        point at (the first; a power-up reads its last, once the supply is up)."""
        t = self.ng.value("v(tsense)", at)
        v = self.ng.value("v(vdd)", at)
        line = phase_line(name, t, v)
        self.log(line)
        return line

    # --- static sweeps --------------------------------------------------------------------------
    def codes(self):
        """The Gray outputs of the last analysis, decoded at every point."""
        # Each bit is read where the kit cell that receives it puts it (the load's inverter output,
        # inverted back): a DC point can land on a comparator at its balance, with G between the
        # levels, and the receiving cell then decides it as it would on silicon.
        ys = [self.ng.vector(f"v(xl{g}.y)") for g in OUTPUTS]
        return codes_from_voltages([[self.vdd - v for v in y] for y in ys], self.vdd)

    def code_at(self, index):
        """The code at one point of the last analysis (-1: its last), read as codes() reads."""
        ys = [[self.vdd - self.ng.value(f"v(xl{g}.y)", index)] for g in OUTPUTS]
        return codes_from_voltages(ys, self.vdd)[0]

    def sweep(self, start, stop, locate=False, fine=FINE, force=()):
        """A static sweep of the photocurrent from start to stop in steps of 1/32 LSB (R1): one DC
        analysis, each point continuing from the one before, the first found cold, and a window of
        transient staircase across each point that continuation cannot reach
        (rastergray.sweep). Every code change is therefore met in 1/32-LSB steps from the state
        before it. (A coarse pass of 1/4 LSB was tried first: at that step cells 5 and 6 cross
        their fold in one DC step and about one crossing in two needs gmin stepping, see
        doc/bitcell.md.) locate: a search that reads a position, not hysteresis, takes the DC
        analysis as it is, stepped points included. force: grid indices where a window runs
        anyway (records). Returns a Sweep."""
        n = int(round(abs(stop - start) / fine))
        if n < 1:
            raise MeasurementError("a sweep needs a range of at least one step")
        s = fine if stop > start else -fine
        grid = [start + i * s for i in range(n + 1)]
        if locate:
            return Sweep(grid, self._dc(grid, 0, "locating sweep").codes)
        return self.record_sweep(grid, "sweep up" if s > 0 else "sweep down", force)

    def transition(self, k, lo, hi, locate=False):
        """Transition k on an up sweep from lo to hi; a search that finds nothing fails."""
        t = transitions(self.sweep(lo, hi, locate))
        if k not in t:
            raise MeasurementError(f"transition {k} not found between {lo:.4e} and {hi:.4e} A")
        return t[k]

    def read_t63(self, word):
        """Transition 63 at one word, from a static sweep (R1): 2 LSB either side of the value
        that the readings so far predict (T63 scales with IREF_eff, 0.9 % a word), or of 63 LSB
        before any reading, widened to 8.5..11.5 uA if it is not there. A search that finds
        nothing fails."""
        self.set_word(word)
        if self.t63_readings:
            w0, t0 = min(self.t63_readings.items(), key=lambda kv: abs(kv[0] - word))
            guess = t0 * (1 + (word - w0) * UNIT)
        else:
            guess = TARGET          # the trimmed word puts it within 0.35 LSB at 1.2 V, 27 C
        try:
            t = self.transition(63, guess - 2 * LSB, guess + 2 * LSB)
        except MeasurementError:
            t = self.transition(63, 8.5e-6, 11.5e-6)
        self.t63_readings[word] = t
        return t

    def read_codes(self, word):
        """The production tester's read at one word (rastergray.trim.production_trim): the
        photocurrent forced to I_LO, then to I_HI, the word read at each, approaching from below.
        A static sweep (rastergray.sweep) from READ_LEAD steps below I_LO to I_HI, in the steps
        nearest 1/32 LSB that put both on its grid. Returns the two binary codes."""
        self.set_word(word)
        grid = [I_LO + (i - READ_LEAD) * READ_STEP for i in range(READ_LEAD + READ_STEPS + 1)]
        sw = self.record_sweep(grid, f"trim read at word {word}")
        return sw.codes[READ_LEAD], sw.codes[-1]

    def trim(self):
        """The production trim at 1.2 V, 27 C from word 16 (rastergray.trim.production_trim);
        the converter is left at the chosen word. Returns the ProductionTrim."""
        self.set_conditions(TRIM_TEMP, TRIM_VDD)
        self.set_word(16)
        result = production_trim(self.read_codes)
        self.set_word(result.word)
        return result

    # --- transients -----------------------------------------------------------------------------
    def _drive_sources(self, t_ramp=None):
        """The PWLs of the supply, the trim pins and IREF: constant at their DC values, or rising
        together from 0 over t_ramp (a power-up)."""
        def pwl(v):
            return [(0, v), (1, v)] if t_ramp is None else [(0, 0), (t_ramp, v)]
        self.ng.set_pwl("vvdd", pwl(self.vdd))
        for i, b in enumerate(word_bits(self.word)):
            self.ng.set_pwl(f"vt{4 - i}", pwl(b * self.vdd))
        self.ng.set_pwl("i.xiref.iref", pwl(10e-6))

    def _outputs(self):
        """Time and the six output columns of the last transient."""
        return self.ng.vector("time"), [self.ng.vector(f"v({g})") for g in OUTPUTS]

    def step_response(self, i0, i1, t_step, t_stop, tstep=2e-9):
        """Photocurrent from i0 to i1 at t_step with a 10 ns edge; returns (time, output columns)."""
        self._prepare(i0)
        self.ng.set_pwl("ipd", [(0, i0), (t_step, i0), (t_step + PD_EDGE, i1)])
        self.ng.cmd(f"tran {tstep:.3e} {t_stop:.6e}", "transient")
        return self._outputs()

    def ramp_response(self, points, tstep=5e-9):
        """Photocurrent along the PWL points [(t, i)], the first held from 0; a transient ramp
        (a make target's record, never a measurement of the static transfer, R1)."""
        self._prepare(points[0][1])
        self.ng.set_pwl("ipd", points)
        self.ng.cmd(f"tran {tstep:.3e} {points[-1][0]:.6e}", "transient ramp")
        return self._outputs()

    def power_up(self, iph, t_ramp, t_stop, tstep=5e-9):
        """VDD, the trim pins and IREF rise together from 0 in t_ramp, the photocurrent iph
        present throughout; returns (time, output columns)."""
        self.fresh()
        self._drive_sources(t_ramp)
        self.ng.set_pwl("ipd", [(0, iph), (1, iph)])
        self.ng.cmd(f"tran {tstep:.3e} {t_stop:.6e} uic", "power-up transient")
        return self._outputs()

    def supply_current(self):
        return self.ng.vector("i(vvdd)")
