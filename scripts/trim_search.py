# ---------------------------------------------------------------------------
# trim_search.py - mid-scale trim search of the dolhold macro
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path
from typing import Dict, List, Mapping, Optional, Sequence, Tuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim_fit                                          # noqa: E402
from ngspice_shared import NgspiceError, Session         # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------
PERIOD_S           = 1e-6
SAMPLE_S           = 901e-9     # CLK falls at the pin near 501 ns, then 400 ns of hold
CODE_EDGE_S        = 950e-9     # after the sample of a segment's last cycle
EDGE_S             = 2e-9
STOP_AFTER_S       = 9e-9
SEGMENTS           = 3
BITS               = (4, 3, 2, 1, 0)

TRIM_VDD           = 3.3
TRIM_TEMP          = 27.0

SUPPLY_TOLERANCE_V = 1e-4
CODE_TOLERANCE     = 1e-3

OSDI_FILES         = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

RECORD_WORD        = "trim_record"
END_WORD           = "trim_end"
CLOSE_WORD         = "done"
RECORD_FIELDS      = ("held", "settle", "code", "supply", "common")


class MeasurementError(RuntimeError):
    """A measurement line is missing, repeated or unreadable."""


class SetupError(RuntimeError):
    """The run folder, environment or deck is not usable."""


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

def finite_number(text: str, what: str, error: type) -> float:
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{what}: value is {text}")
    return value


def parse_number(text: str, what: str) -> float:
    return finite_number(text, what, MeasurementError)


def parse_records(lines: Sequence[str], word: str, tag: str, count: int,
                  width: int) -> List[List[float]]:
    """Read exactly one line 'WORD TAG INDEX V1 .. Vwidth done' for each index."""
    found: Dict[int, List[float]] = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != word:
            continue
        what = f"{word} line '{line.strip()}'"

        # A line cut anywhere, even inside its last number, loses this word.
        if fields[-1] != CLOSE_WORD:
            raise MeasurementError(f"{what} is cut short: it does not end in "
                                   f"'{CLOSE_WORD}'")
        fields = fields[:-1]
        if len(fields) < 3 or fields[1] != tag:
            raise MeasurementError(f"{what} does not belong to run {tag}")
        try:
            index = int(fields[2])
        except ValueError:
            raise MeasurementError(f"{what} has no index") from None
        if not 0 <= index < count:
            raise MeasurementError(f"{what} has index {index} out of range")
        if index in found:
            raise MeasurementError(f"{what} repeats index {index}")
        values = fields[3:]
        if len(values) != width:
            raise MeasurementError(f"{what} holds {len(values)} values, not {width}")
        found[index] = [parse_number(v, what) for v in values]
    missing = [i for i in range(count) if i not in found]
    if missing:
        raise MeasurementError(f"run {tag}: no {word} line for index {missing}")
    return [found[i] for i in range(count)]


def analysis_temperatures(lines: Sequence[str]) -> List[float]:
    pattern = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
    temps = []
    for line in lines:
        match = pattern.search(line)
        if match:
            temps.append(parse_number(match.group(1), "analysis temperature"))
    return temps


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def segment_start(segment: int, cycles: int) -> float:
    return segment * cycles * PERIOD_S


def sample_time(segment: int, cycles: int) -> float:
    return segment_start(segment + 1, cycles) - PERIOD_S + SAMPLE_S


def stop_time(used: int, cycles: int) -> float:
    return sample_time(used - 1, cycles) + STOP_AFTER_S


def nanoseconds(seconds: float) -> str:
    return f"{seconds * 1e9:.6g}n"


def trim_source(bit: int, cycles: int) -> str:
    level = "{{vdd*trim{}_seg{}}}"
    points = ["0", level.format(bit, 0)]
    for segment in range(1, SEGMENTS):
        edge = segment_start(segment, cycles) - PERIOD_S + CODE_EDGE_S
        points += [nanoseconds(edge), level.format(bit, segment - 1),
                   nanoseconds(edge + EDGE_S), level.format(bit, segment)]
    return (f"vtrim{bit}  trimsrc{bit} 0     pwl({' '.join(points)})\n"
            f"rtrim{bit}  trimsrc{bit} trim{bit} 1k\n")


def code_params() -> str:
    values = [f"trim{b}_seg{s}={(trim_fit.CODE_NEUTRAL >> b) & 1}"
              for s in range(SEGMENTS) for b in BITS]
    return "".join(f".param {v}\n" for v in values)


def build_deck(header: Path, netlist: Path, macro_text: str, reltol: float,
               cycles: int) -> str:
    saved = " ".join(["v(vout)", "v(vinsrc)", "v(vdd)", "v(vcmsrc)"]
                     + [f"v(trimsrc{b})" for b in BITS])
    harness = (
        "vdd     vdd    0     pwl(0 0 10n {vdd})\n"
        "vss     vss    0     0\n"
        "vref    vref   0     {vdd}\n"
        "iref    vref   iref  dc 10u\n"
        "vcmsrc  vcmsrc 0     {vdd/2}\n"
        "rcm     vcmsrc vcm   1k\n"
        "vclk    clksrc 0     pulse(0 {vdd} 0 2n 2n 498n 1u)\n"
        "rclk    clksrc clk   100\n"
        "vinsrc  vinsrc 0     pwl(0 0 10n {vdd/2})\n"
        "rin     vinsrc vin   500\n"
        "cload   vout   0     2p\n")
    trims = "".join(trim_source(b, cycles) for b in BITS)
    return ("dolhold trim search\n"
            f".include {header}\n"
            f".include {netlist}\n\n"
            f"{macro_text.rstrip()}\n\n"
            "* ---------------------------------------------------------------------------\n"
            "* Harness\n"
            "* ---------------------------------------------------------------------------\n"
            f".option method=gear reltol={reltol:g}\n"
            f"{code_params()}"
            f".save {saved}\n\n"
            f"{harness}\n"
            "* trim pins, one code a segment\n"
            f"{trims}\n"
            "xdut vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd vss dolhold\n"
            ".end\n")


def ngspice_folder(header_text: str) -> Path:
    """The kit's ngspice folder, from the header's model paths."""
    for match in re.finditer(r"^\s*\.(?:lib|include)\s+(\S+)", header_text,
                             re.IGNORECASE | re.MULTILINE):
        path = Path(match.group(1).strip("'\""))
        if path.parent.name == "models" and path.parent.parent.name == "ngspice":
            return path.parent.parent
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SetupError("the header names no kit model folder and PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# ---------------------------------------------------------------------------
# Held error bench
# ---------------------------------------------------------------------------

class HeldErrorBench:
    """Codes, supply and temperature change inside one loaded circuit."""

    def __init__(self, session, deck: Path, cycles: int, step: str,
                 timeout_s: float, log=None, operating_point: bool = False,
                 reltol: Optional[float] = None, retry_reltol: Optional[float] = None):
        self.session = session
        self.reltol = reltol
        self.retry_reltol = retry_reltol
        self.deck = deck
        self.cycles = cycles
        self.step = step
        self.operating_point = operating_point
        self.timeout_s = timeout_s
        self.log = log
        self.runs = 0

    def note(self, text: str) -> None:
        if self.log is not None:
            self.log.write(text + "\n")
            self.log.flush()

    def start(self, osdi: Sequence[Path]) -> None:
        prepare_session(self.session, osdi)
        self.session.command(f"source {self.deck}")

    def measure(self, codes: Sequence[int], vdd: float,
                temp: float) -> Dict[int, float]:
        codes = [trim_fit.check_code(c) for c in codes]
        if not 1 <= len(codes) <= SEGMENTS or len(set(codes)) != len(codes):
            raise SetupError(f"one transient takes 1 to {SEGMENTS} different "
                             f"codes, not {codes}")
        self.runs += 1
        tag = f"r{self.runs}"
        used = len(codes)
        padded = codes + [codes[-1]] * (SEGMENTS - used)
        session = self.session

        # Code, supply and temperature
        for segment, code in enumerate(padded):
            for bit in BITS:
                session.command(f"alterparam trim{bit}_seg{segment}={(code >> bit) & 1}")
        session.command(f"alterparam vdd={vdd:.6g}")
        session.command("reset")
        session.command(f"option temp={temp:.6g}")

        # Transient
        stop = stop_time(used, self.cycles)
        started = time.process_time()
        # By default the first cycles power the macro up from zero node
        # voltages, so an operating point that does not converge stops nothing.
        analysis = f"tran {self.step} {nanoseconds(stop)}"
        if not self.operating_point:
            analysis += " uic"
        lines = self._transient(tag, analysis)
        temps = analysis_temperatures(lines)
        if len(temps) != 1 or abs(temps[0] - temp) > 1e-6:
            raise MeasurementError(f"run {tag}: analysis temperatures {temps}, "
                                   f"expected {temp:g}")

        # meas rounds to seven digits, so the error is formed in mV first.
        session.command(f"let {tag}_error = 1000*(v(vout) - v(vinsrc))")
        out: List[str] = []
        for segment in range(used):
            out += self._measure_segment(tag, segment, vdd)
        out += session.command(f"let {tag}_end = time[length(time)-1]")
        out += session.command(f'echo "{END_WORD} {tag} 0 $&{tag}_end {CLOSE_WORD}"')
        session.command("destroy all")

        # Checks
        end = parse_records(out, END_WORD, tag, 1, 1)[0][0]
        if abs(end - stop) > 1e-3 * stop:
            raise MeasurementError(f"run {tag}: transient ended at {end:g} s, "
                                   f"not {stop:g} s")
        rows = parse_records(out, RECORD_WORD, tag, used, len(RECORD_FIELDS))
        result: Dict[int, float] = {}
        for segment, (code, row) in enumerate(zip(codes, rows)):
            values = dict(zip(RECORD_FIELDS, row))
            if abs(values["supply"] - vdd) > SUPPLY_TOLERANCE_V:
                raise MeasurementError(f"run {tag}: VDD is {values['supply']:g} V,"
                                       f" not {vdd:g} V")
            if abs(values["common"] - vdd / 2) > SUPPLY_TOLERANCE_V:
                raise MeasurementError(f"run {tag}: VCM source is "
                                       f"{values['common']:g} V, not {vdd / 2:g} V")
            if abs(values["code"] - code) > CODE_TOLERANCE:
                raise MeasurementError(f"run {tag}: trim pins read code "
                                       f"{values['code']:g}, not {code}")
            result[code] = values["held"]
            self.note(f"{tag} {vdd:g} V {temp:g} C code {code:2d}: held error "
                      f"{values['held']:+.4f} mV, change over the last cycle "
                      f"{values['settle']:+.4f} mV")
        self.note(f"{tag} took {time.process_time() - started:.1f} CPU s")
        return result

    def _transient(self, tag: str, analysis: str) -> List[str]:
        """Runs the transient; one that stops on 'timestep too small' is
        repeated once at the retry tolerance, and that one must finish."""
        try:
            return self.session.background(analysis, self.timeout_s)
        except NgspiceError as error:
            if (self.retry_reltol is None or self.reltol is None
                    or "timestep too small" not in str(error).lower()):
                raise
            reason = " ".join(str(error).split())
            self.note(f"{tag}: {reason}; repeated at reltol {self.retry_reltol:g}")
        self.session.command("destroy all")
        self.session.command(f"option reltol={self.retry_reltol:g}")
        try:
            return self.session.background(analysis, self.timeout_s)
        finally:
            self.session.command(f"option reltol={self.reltol:g}")

    def _measure_segment(self, tag: str, segment: int, vdd: float) -> List[str]:
        at = sample_time(segment, self.cycles)
        name = f"{tag}_s{segment}"
        session = self.session
        probes = [("held", f"{tag}_error", at),
                  ("before", f"{tag}_error", at - PERIOD_S),
                  ("supply", "v(vdd)", at), ("common", "v(vcmsrc)", at)]
        probes += [(f"bit{b}", f"v(trimsrc{b})", at) for b in BITS]
        for suffix, vector, when in probes:
            session.command(f"meas tran {name}_{suffix} find {vector} "
                            f"at={nanoseconds(when)}")
        weights = " + ".join(f"{1 << b}*{name}_bit{b}" for b in BITS)
        session.command(f"let {name}_settle = {name}_held - {name}_before")
        session.command(f"let {name}_code = ({weights})/{vdd:.6g}")
        values = " ".join(f"$&{name}_{field}" for field in RECORD_FIELDS)
        return session.command(f'echo "{RECORD_WORD} {tag} {segment} {values} {CLOSE_WORD}"')


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def parse_codes(text: str) -> List[int]:
    try:
        codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of codes") from None
    if len(codes) != 2:
        raise argparse.ArgumentTypeError("give exactly two codes, such as 8,24")
    return codes


def parse_conditions(text: str) -> List[Tuple[str, float, float]]:
    """'cold:2.7:-40,hot:3.6:125' as (name, supply, temperature) triples."""
    conditions = []
    for part in text.split(","):
        fields = part.split(":")
        if len(fields) != 3 or not re.fullmatch(r"[a-z]\w*", fields[0]):
            raise argparse.ArgumentTypeError(f"'{part}' is not NAME:VDD:TEMP")
        try:
            vdd, temp = float(fields[1]), float(fields[2])
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{part}' is not NAME:VDD:TEMP") from None
        if not (math.isfinite(vdd) and math.isfinite(temp) and vdd > 0):
            raise argparse.ArgumentTypeError(f"'{part}' holds no usable supply")
        conditions.append((fields[0], vdd, temp))
    if len({name for name, _, _ in conditions}) != len(conditions):
        raise argparse.ArgumentTypeError(f"'{text}' repeats a name")
    return conditions


def arguments(argv: Optional[Sequence[str]]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description="Search the dolhold trim code.")
    parser.add_argument("--reltol", type=float, default=1e-5)
    parser.add_argument("--codes", type=parse_codes, default=[8, 24],
                        help="the two codes of the first transient")
    parser.add_argument("--cycles", type=int, default=3,
                        help="clock cycles given to each code")
    parser.add_argument("--step", default="2n", help="transient step")
    parser.add_argument("--timeout", type=float, default=900.0,
                        help="wall seconds allowed for one transient")
    parser.add_argument("--threshold", type=float,
                        default=trim_fit.NEIGHBOUR_THRESHOLD_MV,
                        help="|error| in mV above which the neighbours are tried")
    parser.add_argument("--operating-point", action="store_true",
                        help="start each transient from an operating point, "
                             "not from zero node voltages")
    parser.add_argument("--macro", type=Path, default=ROOT / "cells" / "dolhold.spice")
    parser.add_argument("--measure-at", type=parse_conditions, default=None,
                        help="NAME:VDD:TEMP conditions measured after the search, "
                             "in place of the corner's own")
    options = parser.parse_args(argv)
    if options.cycles < 2:
        parser.error("--cycles must be at least 2")
    if not options.reltol > 0:
        parser.error("--reltol must be positive")
    return options


def environment_number(environment: Mapping[str, str], name: str) -> float:
    return finite_number(environment.get(name, ""), name, SetupError)


def environment_file(environment: Mapping[str, str], name: str) -> Path:
    text = environment.get(name, "")
    if not text:
        raise SetupError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise SetupError(f"{name} names no file: {text}")
    return path


def bench_environment(environment: Mapping[str, str]
                      ) -> Tuple[Path, Path, Path, List[Path]]:
    """Header, cell netlist, run folder and the kit's OSDI models of a
    command bench."""
    header = environment_file(environment, "SIGNOFF_HEADER")
    netlist = environment_file(environment, "SIGNOFF_NETLIST")
    folder = Path(environment.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise SetupError(f"SIGNOFF_DIR is not a folder: '{folder}'")
    osdi = [ngspice_folder(header.read_text()) / "osdi" / name for name in OSDI_FILES]
    missing = [str(p) for p in osdi if not p.is_file()]
    if missing:
        raise SetupError(f"OSDI models not found: {', '.join(missing)}")
    return header, netlist, folder, osdi


def prepare_session(session, osdi: Sequence[Path]) -> None:
    for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                 "set numdgt=10"):
        session.command(line)
    for path in osdi:
        session.command(f"osdi {path}")


def run(options: argparse.Namespace, environment: Mapping[str, str],
        session_factory=Session) -> Dict[str, float]:
    header, netlist, folder, osdi = bench_environment(environment)
    corner_vdd = environment_number(environment, "SIGNOFF_VDD")
    corner_temp = environment_number(environment, "SIGNOFF_TEMP")
    if not options.macro.is_file():
        raise SetupError(f"no macro netlist at {options.macro}")

    deck = folder / "trim_search.sp"
    deck.write_text(build_deck(header.resolve(), netlist.resolve(),
                               options.macro.read_text(), options.reltol,
                               options.cycles))

    with open(folder / "ngspice.log", "w") as transcript, \
            open(folder / "trim_search.log", "w") as log:
        log.write(f"corner {environment.get('SIGNOFF_CORNER', '?')} "
                  f"seed {environment.get('SIGNOFF_SEED') or 'none'} "
                  f"reltol {options.reltol:g} cycles {options.cycles}\n")
        session = session_factory(transcript=transcript, workdir=str(folder))
        bench = HeldErrorBench(session, deck, options.cycles, options.step,
                               options.timeout, log, options.operating_point,
                               options.reltol, options.reltol / 10)
        bench.start(osdi)

        # Search at the trim point
        found = trim_fit.search(
            lambda codes: bench.measure(codes, TRIM_VDD, TRIM_TEMP),
            first_codes=options.codes, threshold_mv=options.threshold)
        log.write(f"line {found.line.slope:+.4f} mV a code, zero at code "
                  f"{found.line.zero():.2f}; predicted {found.predicted}, "
                  f"kept {found.code}\n")

        # Corner supply and temperature, or the conditions asked for
        codes = [trim_fit.CODE_NEUTRAL]
        if found.code != trim_fit.CODE_NEUTRAL:
            codes.append(found.code)
        figures: Dict[str, float] = {}
        conditions = options.measure_at or [("", corner_vdd, corner_temp)]
        for name, vdd, temp in conditions:
            held = bench.measure(codes, vdd, temp)
            suffix = f"_{name}" if name else ""
            figures[f"error_before{suffix}_mv"] = abs(held[trim_fit.CODE_NEUTRAL])
            figures[f"error_after{suffix}_mv"] = abs(held[found.code])
        log.write(f"{bench.runs} transients, {time.process_time():.1f} CPU s\n")

    figures["trim_code"] = found.code
    return figures


def main(argv: Optional[Sequence[str]] = None, environment=None,
         session_factory=Session) -> int:
    options = arguments(argv)
    try:
        figures = run(options, os.environ if environment is None else environment,
                      session_factory)
    except (NgspiceError, MeasurementError, SetupError,
            trim_fit.SearchError, OSError) as error:
        reason = " ".join(str(error).split())
        print(f"trim_search: {type(error).__name__}: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name == "trim_code":
            print(f"trim_code = {value:d}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
