from dataclasses import dataclass
from pathlib import Path

TD_TOP = 2047


@dataclass(frozen=True)
class Record:
    code: int
    bit: int
    td: int
    keep: int
    timeout: int


def parse_line(line, number):
    fields = line.split()
    if len(fields) != 5:
        raise ValueError(f"record {number}: expected 5 fields, got {len(fields)}: {line!r}")
    try:
        code, bit, td, keep, timeout = (int(field) for field in fields)
    except ValueError as error:
        raise ValueError(f"record {number}: not an integer: {line!r}") from error
    if not 0 <= code <= 255:
        raise ValueError(f"record {number}: code {code} out of range")
    if not 0 <= td <= TD_TOP:
        raise ValueError(f"record {number}: td {td} out of range")
    for name, value in (("bit", bit), ("keep", keep), ("timeout", timeout)):
        if value not in (0, 1):
            raise ValueError(f"record {number}: {name} {value} is not 0 or 1")
    if timeout and (keep or td != TD_TOP):
        raise ValueError(f"record {number}: a timeout must have keep 0 and the top code")
    return Record(code, bit, td, keep, timeout)


def read_records(path, expected=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no record file {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip():
            records.append(parse_line(line, number))
    if not records:
        raise ValueError(f"{path} holds no records")
    if expected is not None and len(records) != expected:
        raise ValueError(f"{path} holds {len(records)} records, expected {expected}")
    return records
