import re

CASE_SUMMARY = re.compile(r"^case (\S+): (\d+) checks, (\d+) failures$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^tb_reset: (\d+) checks, (\d+) failures$", re.MULTILINE)
RESET_UNKNOWN = re.compile(r"^FAIL .*: output bit \d+ is ", re.MULTILINE)
PARAMETER_REJECTED = re.compile(r"^FATAL: .*model parameters: ", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"^(VVP ERROR|ERROR|Error|FATAL)\b.*$", re.MULTILINE)


class LogicError(Exception):
    pass


def case_failures(name, text):
    """Failed checks of one case run of tb_logic, from its log."""
    error = SIMULATOR_ERROR.search(text)
    if error:
        raise LogicError(f"case {name}: {error.group(0)}")
    found = CASE_SUMMARY.findall(text)
    if len(found) != 1:
        raise LogicError(f"case {name}: {len(found)} summary lines in its log")
    logged, checks, failures = found[0]
    if logged != name:
        raise LogicError(f"case {name}: the log summarises case {logged}")
    if int(checks) == 0:
        raise LogicError(f"case {name}: no check was made")
    return int(failures)


def reset_figures(text):
    """Unknown outputs and other failed checks of tb_reset, from its log."""
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise LogicError(f"tb_reset: {len(found)} summary lines in its log")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise LogicError("tb_reset: no check was made")
    unknown = len(RESET_UNKNOWN.findall(text))
    if unknown > failures:
        raise LogicError(f"tb_reset: {unknown} unknown outputs but {failures} failures")
    return unknown, failures - unknown


def rejected(text):
    """True when the model stopped on a bad parameter file."""
    return PARAMETER_REJECTED.search(text) is not None
