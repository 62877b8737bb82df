"""Result of one run of the trim register's self-checking testbench."""
import re

_FIGURE = re.compile(r"^(checks|failures) = (\S+)$")
DONE = "logic bench done"


def read_result(text):
    """Checks run and failures counted, from a testbench log that ran to its end."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"'{name}' printed twice")
        try:
            figures[name] = int(value)
        except ValueError:
            raise ValueError(f"garbled line: {line.strip()!r}") from None
    if DONE not in (line.strip() for line in text.splitlines()):
        raise ValueError("the testbench did not run to its end")
    for name in ("checks", "failures"):
        if name not in figures:
            raise ValueError(f"no '{name} = N' line")
    if figures["checks"] <= 0 or figures["failures"] < 0:
        raise ValueError(f"impossible counts: {figures}")
    return figures["checks"], figures["failures"]
