"""The Liberty reader: a strict parser of Liberty text into groups and attributes, and the reader of a written library."""

import re
from dataclasses import dataclass

import numpy as np

from oltherm.files import check_conditions, read_text


class LibertyError(ValueError):
    """Liberty text that the parser cannot read."""


@dataclass
class Group:
    name: str
    args: list
    attributes: dict
    groups: list


LIBERTY_COMMENT = re.compile(r"/\*.*?\*/", re.S)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
TOKEN = re.compile(r'\s*(?:("(?:[^"\\\n]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))')


def _tokens(text, where):
    text = CONTINUATION.sub(" ", LIBERTY_COMMENT.sub(" ", text)).rstrip()
    tokens, position = [], 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found or found.end() == position:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{where} line {line}: cannot read {text[position:position + 40].strip()!r}")
        string, mark, word = found.groups()
        tokens.append(("string", string[1:-1]) if string is not None else ("mark", mark) if mark else ("word", word))
        position = found.end()
    return tokens


def _expect(tokens, i, mark, where):
    if i >= len(tokens) or tokens[i] != ("mark", mark):
        got = tokens[i][1] if i < len(tokens) else "the end of the file"
        raise LibertyError(f"{where}: expected {mark!r}, got {got!r}")
    return i + 1


def _value(tokens, i, stop, where):
    """The words and strings up to the stop mark, split at commas."""
    values, piece = [], []
    while i < len(tokens) and tokens[i] != ("mark", stop):
        kind, text = tokens[i]
        if (kind, text) == ("mark", ","):
            values.append(" ".join(piece))
            piece = []
        elif kind == "mark":
            raise LibertyError(f"{where}: unexpected {text!r}")
        else:
            piece.append(text)
        i += 1
    if piece or values:
        values.append(" ".join(piece))
    return values, _expect(tokens, i, stop, where)


def _body(tokens, i, group, where):
    while i < len(tokens) and tokens[i] != ("mark", "}"):
        kind, name = tokens[i]
        if kind != "word":
            raise LibertyError(f"{where}: expected a name in {group.name}, got {name!r}")
        i += 1
        if i < len(tokens) and tokens[i] == ("mark", ":"):
            values, i = _value(tokens, i + 1, ";", where)
            group.attributes[name] = " ".join(values)
            continue
        i = _expect(tokens, i, "(", where)
        args, i = _value(tokens, i, ")", where)
        if i < len(tokens) and tokens[i] == ("mark", "{"):
            child = Group(name, args, {}, [])
            i = _body(tokens, i + 1, child, where)
            group.groups.append(child)
        else:
            i = _expect(tokens, i, ";", where)
            group.attributes[name] = args
    return _expect(tokens, i, "}", where)


def parse_liberty(text, where="library"):
    """The library group of a Liberty text; anything it cannot read is an error."""
    tokens = _tokens(text, where)
    if len(tokens) < 2 or tokens[0] != ("word", "library"):
        raise LibertyError(f"{where}: no library group")
    i = _expect(tokens, 1, "(", where)
    args, i = _value(tokens, i, ")", where)
    library = Group("library", args, {}, [])
    i = _expect(tokens, i, "{", where)
    i = _body(tokens, i, library, where)
    if i != len(tokens):
        raise LibertyError(f"{where}: text after the library group")
    return library


def read_library(path, corner, error):
    """The library group of a written library, refused unless it is the corner's at its supply and temperature.

    The constraint stage reads the committed sample through it, and the path check the library whose
    paths OpenSTA timed.
    """
    text = read_text(path, "oltherm liberty", error)
    try:
        library = parse_liberty(text, str(path))
    except LibertyError as failure:
        raise error(str(failure).splitlines()[0]) from None
    if library.args != [f"oltherm_{corner.name}"]:
        raise error(f"{path} holds the library {', '.join(library.args)}, not oltherm_{corner.name}")
    found = {}
    for key, attribute in (("vdd", "nom_voltage"), ("temp", "nom_temperature")):
        try:
            found[key] = float(library.attributes.get(attribute, "nan"))
        except ValueError:
            found[key] = float("nan")
        if not np.isfinite(found[key]):
            raise error(f"{path} has no readable {attribute}; run oltherm liberty again")
    check_conditions(path, found, {"vdd": corner.vdd, "temp": corner.temp}, f"corner {corner.name}", "oltherm liberty", error)
    return library
