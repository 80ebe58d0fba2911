"""The error contract of `wacor`: what each exit code means, and which error is which.

    0  every stage asked for finished (sign-off: every gate passed)
    1  a sign-off gate missed                         (GateMissed: gates.GateFailure)
    2  bad input: the job, the kit, a cell, a stage output that cannot be read;
       one line naming the thing and what to do       (BadInput)
    3  a tool or simulation failure, naming the deck or script and the point
                                                      (ToolFailure)
    4  anything else: an internal error; one line and "please report"
       (`--debug` shows the traceback)

How an error gets its code (`exit_code(exc)`), first match wins:
1. The error classes of wacor.core, wacor.stats and wacor.liberty inherit one of the
   categories below besides their historical base (ConfigError(BadInput, ValueError),
   SpiceError(ToolFailure, RuntimeError), GateFailure(GateMissed, AssertionError), ...),
   so `except ValueError` and the like still catch them and their names and messages
   are unchanged. An instance may carry its own `exit_code` (an error class that is
   bad input in general but reports a simulation failure at one raise site:
   `raise simulation_failure(FitError(...))`).
2. The error classes of wacor.char and wacor.signoff inherit a category the same way
   (CharError, CompareError, SpecError, OffGridError, RefError: bad input; ExtractError,
   StaError, YosysError, PathCheckError, TimingError and their subclasses: tool failures).
"""
from __future__ import annotations

EXIT_OK = 0
EXIT_GATE = 1
EXIT_BAD_INPUT = 2
EXIT_TOOL = 3
EXIT_INTERNAL = 4


class WacorError(Exception):
    """An error of the contract; `exit_code` says which."""
    exit_code = EXIT_INTERNAL


class GateMissed(WacorError):
    """A sign-off gate missed (exit 1)."""
    exit_code = EXIT_GATE


class BadInput(WacorError):
    """The job, the kit, a cell or a stage output is wrong (exit 2): the message is one
    line naming the thing and what to do."""
    exit_code = EXIT_BAD_INPUT


class ToolFailure(WacorError):
    """A tool or a simulation failed (exit 3): the message names the deck or script
    and the point."""
    exit_code = EXIT_TOOL


class StepFailure(ToolFailure, RuntimeError):
    """A tool failed in a named step of a script (exit 3): names the tool, the script
    or deck, and the step."""

    def __init__(self, tool: str, script, step: str, detail: str):
        self.tool = tool
        self.script = str(script)
        self.step = step
        super().__init__(f"{tool} failed in step '{step}' ({script}): {detail}")


class StageOutputError(BadInput, ValueError):
    """A stage output that is missing or cannot be read: names the file and the stage
    to rerun (records.load_stage)."""


def simulation_failure(exc: BaseException) -> BaseException:
    """Mark one error as a tool/simulation failure (exit 3) whatever its class."""
    exc.exit_code = EXIT_TOOL
    return exc


def exit_code(exc: BaseException) -> int:
    """The exit code the contract gives `exc` (EXIT_INTERNAL when it is none of ours)."""
    code = getattr(exc, "exit_code", None)
    if isinstance(code, int) and (isinstance(exc, WacorError) or _ours(type(exc))):
        return code
    return EXIT_INTERNAL


def _ours(klass: type) -> bool:
    return klass.__module__.split(".", 1)[0] == "wacor"


def one_line(exc: BaseException) -> str:
    """The message on one line (bad input promises one line)."""
    return "; ".join(s.strip() for s in str(exc).splitlines() if s.strip()) or type(exc).__name__
