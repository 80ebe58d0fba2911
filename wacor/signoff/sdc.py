"""The sign-off spec (spec/signoff.toml) and what is written from it: the SDC and the
OpenSTA Tcl preamble (derates, corner, RC rules). Every number in them comes from
the spec; tests/test_spec.py parses both back and compares every value.
"""
from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.core.config import read_toml
from wacor.core.kit import NoKit, pdk_root
from wacor.core.errors import BadInput

SPEC_PATH = Path(__file__).resolve().parents[2] / "spec" / "signoff.toml"


class SpecError(BadInput, ValueError):
    pass


@dataclass(frozen=True)
class RcRule:
    corner: str
    file: str          # as written in the spec, with ${FLOW_HOME} / ${PDK_ROOT}
    sha256: str

    def path(self) -> Path:
        """The file on this machine. A file of the kit (under ${PDK_ROOT}) that is
        missing is NoKit; a missing ${FLOW_HOME} (the OpenROAD flow folder holding
        platforms/sky130hd, a tool the machine must have, see scripts/check_tools.sh)
        or a file missing under it is a SpecError, as is content other than the one
        the spec names."""
        used = set()

        def sub(m):
            name = m.group(1)
            used.add(name)
            if name == "PDK_ROOT":
                return str(pdk_root())
            if not os.environ.get(name):
                hint = (": it must name the OpenROAD flow folder holding platforms/sky130hd "
                        "(scripts/check_tools.sh)" if name == "FLOW_HOME" else "")
                raise SpecError(f"RC rules for {self.corner}: ${{{name}}} is not set{hint}")
            return os.environ[name]
        p = Path(re.sub(r"\$\{(\w+)\}", sub, self.file))
        if not p.is_file():
            if used == {"PDK_ROOT"}:
                raise NoKit(f"RC rules for {self.corner}: no file {p}")
            raise SpecError(f"RC rules for {self.corner}: no file {p} "
                            f"(from {self.file}; see scripts/check_tools.sh)")
        digest = hashlib.sha256(p.read_bytes()).hexdigest()
        if digest != self.sha256:
            raise SpecError(f"RC rules for {self.corner}: {p} has sha256 {digest}, "
                            f"the spec names {self.sha256}")
        return p


@dataclass(frozen=True)
class Spec:
    time_unit: str
    cap_unit: str
    clock_name: str
    clock_period_ns: float
    input_delay_ns: float
    output_delay_ns: float
    input_transition_ns: float
    output_load_pf: float
    derate_early: float
    derate_late: float
    max_transition_ns: float
    max_capacitance_pf: float
    rc: dict[str, RcRule] = field(default_factory=dict)

    def rc_rules(self, corner: str) -> Path:
        if corner not in self.rc:
            raise SpecError(f"the spec pairs no RC rules with corner {corner!r} "
                            f"(known: {sorted(self.rc)})")
        return self.rc[corner].path()


def _num(d: dict, key: str, where: str, positive: bool = True) -> float:
    if key not in d:
        raise SpecError(f"spec [{where}] lacks {key}")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"spec [{where}] {key} = {v!r} is not a number")
    if positive and not v > 0:
        raise SpecError(f"spec [{where}] {key} = {v} must be > 0")
    return float(v)


def load_spec(path: str | Path | None = None) -> Spec:
    path = Path(path) if path else SPEC_PATH
    d = read_toml(path, SpecError, "spec file")
    known = {"units", "clock", "io", "derate", "limits", "rc"}
    if set(d) - known:
        raise SpecError(f"{path}: unknown sections {sorted(set(d) - known)}")
    u, c, io, dr, lim = (d.get(k, {}) for k in ("units", "clock", "io", "derate", "limits"))
    if u.get("time") != "ns" or u.get("capacitance") != "pF":
        raise SpecError(f"{path}: units must be ns and pF (got {u})")
    rc = {}
    for corner, r in d.get("rc", {}).items():
        if set(r) != {"file", "sha256"} or not re.fullmatch(r"[0-9a-f]{64}", r["sha256"]):
            raise SpecError(f"{path}: [rc.{corner}] needs file and a sha256")
        rc[corner] = RcRule(corner, r["file"], r["sha256"])
    spec = Spec(
        time_unit=u["time"], cap_unit=u["capacitance"],
        clock_name=str(c.get("name", "")),
        clock_period_ns=_num(c, "period_ns", "clock"),
        input_delay_ns=_num(io, "input_delay_ns", "io", positive=False),
        output_delay_ns=_num(io, "output_delay_ns", "io", positive=False),
        input_transition_ns=_num(io, "input_transition_ns", "io"),
        output_load_pf=_num(io, "output_load_pf", "io"),
        derate_early=_num(dr, "early", "derate"),
        derate_late=_num(dr, "late", "derate"),
        max_transition_ns=_num(lim, "max_transition_ns", "limits"),
        max_capacitance_pf=_num(lim, "max_capacitance_pf", "limits"),
        rc=rc)
    if not re.fullmatch(r"[A-Za-z_]\w*", spec.clock_name):
        raise SpecError(f"{path}: clock name {spec.clock_name!r}")
    if not spec.derate_early <= 1.0 <= spec.derate_late:
        raise SpecError(f"{path}: derates must satisfy early <= 1 <= late")
    if "tt" not in rc:
        raise SpecError(f"{path}: no RC rules for tt")
    return spec


def _ports(names: list[str]) -> str:
    for n in names:
        if not re.fullmatch(r"[A-Za-z_][\w\[\]]*", n):
            raise SpecError(f"port name {n!r}")
    return "[get_ports {" + " ".join(names) + "}]"


def sdc_text(spec: Spec, inputs: list[str], outputs: list[str], clock_port: str | None = None,
             case_analysis: dict[str, int] | None = None) -> str:
    """SDC for a design with these data input and output ports (clock port apart).

    With no clock_port the clock is virtual (same name and period); with one it is
    real on that port, with the spec's input transition, and propagated. Inputs held
    by case_analysis get no input delay or transition.
    """
    case = dict(case_analysis or {})
    bad = set(case) - set(inputs)
    if bad:
        raise SpecError(f"case analysis on ports that are not data inputs: {sorted(bad)}")
    data_in = [p for p in inputs if p not in case]
    s = spec
    lines = [
        "# written by wacor/signoff/sdc.py from spec/signoff.toml",
        f"set_units -time {s.time_unit} -capacitance {s.cap_unit}",
    ]
    if clock_port:
        lines.append(f"create_clock -name {s.clock_name} -period {s.clock_period_ns!r} "
                     f"{_ports([clock_port])}")
    else:
        lines.append(f"create_clock -name {s.clock_name} -period {s.clock_period_ns!r}")
    if clock_port:
        # the clock port's transition is the spec's input transition; the clock is
        # propagated, so each clock pin sees its routed wire's delay and OpenSTA's own
        # slew there (an ideal clock would put 0 ns, off the Liberty's grid, on every
        # clock pin and leave the clock wire out of the arrivals)
        lines.append(f"set_input_transition {s.input_transition_ns!r} {_ports([clock_port])}")
        lines.append(f"set_propagated_clock [get_clocks {{{s.clock_name}}}]")
    for p, v in sorted(case.items()):
        if v not in (0, 1):
            raise SpecError(f"case value {v} on {p}")
        lines.append(f"set_case_analysis {v} {_ports([p])}")
    if data_in:
        lines.append(f"set_input_delay {s.input_delay_ns!r} -clock {s.clock_name} "
                     f"{_ports(data_in)}")
        lines.append(f"set_input_transition {s.input_transition_ns!r} {_ports(data_in)}")
    if outputs:
        lines.append(f"set_output_delay {s.output_delay_ns!r} -clock {s.clock_name} "
                     f"{_ports(outputs)}")
        lines.append(f"set_load {s.output_load_pf!r} {_ports(outputs)}")
    lines.append(f"set_max_transition {s.max_transition_ns!r} [current_design]")
    lines.append(f"set_max_capacitance {s.max_capacitance_pf!r} [current_design]")
    return "\n".join(lines) + "\n"


def write_sdc(spec: Spec, path: Path, inputs: list[str], outputs: list[str],
              clock_port: str | None = None, case_analysis: dict[str, int] | None = None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sdc_text(spec, inputs, outputs, clock_port, case_analysis))
    return path


def sta_preamble_text(spec: Spec, corner: str, check_rc: bool = True) -> str:
    """OpenSTA Tcl for one corner: derates, and the corner's name and RC rules file as
    Tcl variables (wacor_corner, wacor_rc_rules) for scripts that extract or report.
    Source it after the design is linked."""
    rc = spec.rc_rules(corner) if check_rc else Path(spec.rc[corner].file)
    return "\n".join([
        "# written by wacor/signoff/sdc.py from spec/signoff.toml",
        f"set wacor_corner {{{corner}}}",
        f"set wacor_rc_rules {{{rc}}}",
        f"set_timing_derate -early {spec.derate_early!r}",
        f"set_timing_derate -late {spec.derate_late!r}",
    ]) + "\n"


def write_sta_preamble(spec: Spec, path: Path, corner: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sta_preamble_text(spec, corner))
    return path
