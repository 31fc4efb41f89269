"""Parameter file of the real-number model: writer and reader."""

import math
import re
from dataclasses import dataclass, field

TEXT_KEYS = ("corner", "run", "source")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
KEY = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
PER_LINE = 10

# KEYS OF EACH TABLE
# A count of 0 accepts any list of two or more numbers.
LAYOUT = {
    "lane": {"vdd_v": 1, "ui_ps": 1},
    "tx_pe": {"ck_to_q_even_rise_ps": 1, "ck_to_q_even_fall_ps": 1, "ck_to_q_odd_rise_ps": 1,
              "ck_to_q_odd_fall_ps": 1, "tap1_ps": 16, "tap2_ps": 8, "tap3_ps": 8},
    "pad_step": {"dt_ps": 1, "v_low_mv": 1, "rise_mv": 0, "fall_mv": 0, "xtalk_rise_mv": 0, "xtalk_fall_mv": 0},
    "clock_path": {"select_ps": 8, "fine_ps": 8, "clock_delay_ps": 1},
    "slicer": {"aperture_ps": 1, "offset_mv": 1},
    "zq_replica": {"vnode_v": 3, "rref_ohm": 1, "vmid_ratio": 1,
                   **{f"ipu_ma_{code}": 3 for code in range(64)},
                   **{f"ipd_ma_{code}": 3 for code in range(64)}},
    "zq_comp": {"offset_mv": 1, "sigma_mv": 1},
    "channel": {"loss_db_8ghz": 1},
}


class ParamsError(ValueError):
    pass


@dataclass
class Table:
    block: str
    corner: str
    run: str
    source: str
    values: dict = field(default_factory=dict)    # key to a list of floats


# WRITER

def _format(value):
    if isinstance(value, bool):
        raise ParamsError(f"{value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ParamsError(f"{value!r} is not a number") from exc
    if not math.isfinite(number):
        raise ParamsError(f"{value!r} is not a finite number")
    text = f"{number:.6g}"
    if not NUMBER.match(text):
        raise ParamsError(f"{value!r} does not print as a plain number")
    return text


def _text(value, name):
    value = str(value).strip()
    if not value or "\n" in value or "#" in value:
        raise ParamsError(f"{name} must be one line of text without '#', got {value!r}")
    return value


def check(table):
    """Every key of the block's layout present with its count, and nothing else."""
    layout = LAYOUT.get(table.block)
    if layout is None:
        raise ParamsError(f"no block named {table.block!r}")
    for key in table.values:
        if key not in layout:
            raise ParamsError(f"{table.block}: unknown key {key!r}")
    for key, count in layout.items():
        if key not in table.values:
            raise ParamsError(f"{table.block}: key {key} is missing")
        values = table.values[key]
        if count and len(values) != count:
            raise ParamsError(f"{table.block}.{key}: {len(values)} numbers, {count} expected")
        if not count and len(values) < 2:
            raise ParamsError(f"{table.block}.{key}: {len(values)} numbers, two or more expected")
    return table


def format_table(table):
    check(table)
    lines = [f"block {table.block}",
             f"corner {_text(table.corner, 'corner')}",
             f"run {_text(table.run, 'run')}",
             f"source {_text(table.source, 'source')}"]
    for key, values in table.values.items():
        words = [_format(v) for v in values]
        lines.append(f"{key} " + " ".join(words[:PER_LINE]))
        for start in range(PER_LINE, len(words), PER_LINE):
            lines.append("+ " + " ".join(words[start:start + PER_LINE]))
    lines.append("end")
    return "\n".join(lines) + "\n"


def write(path, tables, comments=(), required=None):
    """Write TABLES after COMMENTS, each comment one line starting with '#'.

    REQUIRED names the blocks that must be there, every block of the layout by default;
    the calibration-only file of the lane holds just lane, zq_replica and zq_comp.
    """
    blocks = [table.block for table in tables]
    if len(set(blocks)) != len(blocks):
        raise ParamsError("a block is given twice")
    missing = set(LAYOUT if required is None else required) - set(blocks)
    if missing:
        raise ParamsError(f"no table for {', '.join(sorted(missing))}")
    corners = {table.corner for table in tables}
    if len(corners) != 1:
        raise ParamsError(f"tables at different corners: {', '.join(sorted(corners))}")
    text = "".join(f"# {_text(line, 'comment')}\n" for line in comments)
    text += "\n".join(format_table(table) for table in tables)
    with open(path, "w") as handle:
        handle.write(text)


# READER

def parse(text, name="parameter file"):
    """Tables of a parameter file by block name; anything garbled raises ParamsError."""
    tables = {}
    table = None
    key = None
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{name}, line {number}"
        line = raw.split("#", 1)[0]
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == "block":
            if table is not None:
                raise ParamsError(f"{where}: block opened inside block {table.block}")
            if len(words) != 2:
                raise ParamsError(f"{where}: a block line takes one name")
            if words[1] in tables:
                raise ParamsError(f"{where}: block {words[1]} given twice")
            table = Table(words[1], "", "", "")
            key = None
            continue
        if table is None:
            raise ParamsError(f"{where}: {head!r} stands outside a block")
        if head == "end":
            if len(words) != 1:
                raise ParamsError(f"{where}: end takes nothing after it")
            for text_key in TEXT_KEYS:
                if not getattr(table, text_key):
                    raise ParamsError(f"{where}: block {table.block} has no {text_key}")
            tables[table.block] = table
            table = None
            continue
        if head in TEXT_KEYS:
            if len(words) < 2:
                raise ParamsError(f"{where}: {head} is empty")
            if getattr(table, head):
                raise ParamsError(f"{where}: {head} given twice")
            setattr(table, head, " ".join(words[1:]))
            key = None
            continue
        if head == "+":
            if key is None:
                raise ParamsError(f"{where}: a continuation line follows no list")
            table.values[key] += _numbers(words[1:], where)
            continue
        if not KEY.match(head):
            raise ParamsError(f"{where}: {head!r} is not a key")
        if head in table.values:
            raise ParamsError(f"{where}: {table.block}.{head} given twice")
        if len(words) < 2:
            raise ParamsError(f"{where}: {table.block}.{head} has no value")
        key = head
        table.values[key] = _numbers(words[1:], where)
    if table is not None:
        raise ParamsError(f"{name}: block {table.block} has no end")
    if not tables:
        raise ParamsError(f"{name}: no block in the file")
    return tables


def _numbers(words, where):
    values = []
    for word in words:
        if not NUMBER.match(word):
            raise ParamsError(f"{where}: {word!r} is not a number")
        values.append(float(word))
    return values


def read(path):
    """Tables of the file at PATH, each checked against its block's keys and counts."""
    with open(path) as handle:
        tables = parse(handle.read(), str(path))
    for table in tables.values():
        check(table)
    missing = set(LAYOUT) - set(tables)
    if missing:
        raise ParamsError(f"{path}: no table for {', '.join(sorted(missing))}")
    corners = {table.corner for table in tables.values()}
    if len(corners) != 1:
        raise ParamsError(f"{path}: tables at different corners: {', '.join(sorted(corners))}")
    return tables
