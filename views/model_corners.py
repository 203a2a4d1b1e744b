"""Corners of a signoff configuration and its includes, in signoff's order, as JSON"""
import json
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterise"))
import spec_rows  # noqa: E402

# Parts of a corner that the deck's header takes, with their defaults
DEFAULTS = {"res": "typ", "cap": "typ", "hbt": "typ"}
KNOWN = {"name", "process", "vdd", "temp", "params", *DEFAULTS}


def corners(path):
    found = []
    for part in spec_rows.merged(path, set()):
        for entry in part.get("corner", []):
            unknown = set(entry) - KNOWN
            if unknown:
                raise ValueError(f"{path}: corner {entry.get('name')!r} sets {', '.join(sorted(unknown))}, "
                                 "which the model check does not put in its decks")
            name = entry.get("name")
            if not isinstance(name, str) or name == "":
                raise ValueError(f"{path}: a corner has no name")
            if not isinstance(entry.get("process"), str) or not spec_rows.number(entry.get("vdd")) \
                    or not spec_rows.number(entry.get("temp")):
                raise ValueError(f"{path}: corner {name} needs a process, vdd and temp")
            params = entry.get("params", {})
            if not all(spec_rows.number(value) for value in params.values()):
                raise ValueError(f"{path}: corner {name} has a parameter that is no number")
            found.append(dict(DEFAULTS, **entry, params=params))
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: model_corners.py CONFIGURATION", file=sys.stderr)
        return 2
    try:
        found = corners(arguments[0])
        names = [entry["name"] for entry in found]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ValueError(f"{arguments[0]}: corner {twice[0]} is named twice")
        if not found:
            raise ValueError(f"{arguments[0]} names no corner")
    except (OSError, ValueError, TypeError, AttributeError, tomllib.TOMLDecodeError) as problem:
        print(f"model_corners: {problem}", file=sys.stderr)
        return 1
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
