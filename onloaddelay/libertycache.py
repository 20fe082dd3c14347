"""Parsed Liberty cache"""

import hashlib
import marshal
import os
from pathlib import Path

import numpy as np

from . import nets
from .errors import ProjectError

# Raise VERSION whenever the record below changes, so that no older cache file is read.
VERSION = 1
WHOLE = "whole"
PINS = "pins"
KINDS = (WHOLE, PINS)
JSON = "json"
MAGIC = b"onloaddelay liberty cache"


class ParseError(ProjectError):
    """liberty-parser refused the text; the message is the parser's own."""


class EscapedString:
    """A quoted Liberty string, which reads, prints and compares as liberty-parser's EscapedString does."""

    __slots__ = ("value",)

    def __init__(self, value):
        self.value = value

    def __str__(self):
        return f'"{self.value}"'

    __repr__ = __str__

    def __eq__(self, other):
        return self.value == (other.value if isinstance(other, EscapedString) else other)

    def __hash__(self):
        return hash(self.value)


class Group:
    """A Liberty group with the reading methods of liberty-parser's Group, held in plain values."""

    __slots__ = ("group_name", "args", "attributes", "groups")

    def __init__(self, group_name, args, attributes, groups):
        self.group_name = group_name
        self.args = args
        self.attributes = attributes
        self.groups = groups

    def __repr__(self):
        attributes = ", ".join(f"{name} : {value}" for name, value in self.attributes)
        return f"{self.group_name} ({self.args}) t{{[{attributes}], {self.groups}}}"

    def get_groups(self, type_name, argument=None):
        return [group for group in self.groups if group.group_name == type_name
                and (argument is None or (len(group.args) > 0 and group.args[0] == argument))]

    def get_group(self, type_name, argument=None):
        found = self.get_groups(type_name, argument)
        assert len(found) == 1, f"There must be exactly one instance of group '{type_name}'. Found {len(found)}."
        return found[0]

    def get_attributes(self, key):
        return [value for name, value in self.attributes if name == key]

    def get_attribute(self, key, default=None):
        found = self.get_attributes(key)
        if not found:
            return default
        assert len(found) == 1, f"Expected to find exactly one attribute with name '{key}'. Found {len(found)}."
        return found[0]

    get = get_attribute

    def __getitem__(self, key):
        return self.get_attribute(key)

    def __contains__(self, key):
        return bool(self.get_attributes(key))

    def get_array(self, key):
        """A 1D or 2D array of a complex attribute of quoted rows, parsed as liberty-parser parses it."""
        rows = [text.value for text in self[key]]
        return np.array([np.fromstring(row.replace("\\\n", ""), sep=",") for row in rows])

    def record(self):
        """The group in built-in types only: quoted strings as str, bare words as 1-tuples."""
        return (self.group_name, [_stored(value) for value in self.args],
                [(name, _stored(value)) for name, value in self.attributes], [group.record() for group in self.groups])


class Uncacheable(Exception):
    """A value of a type that the record does not hold."""


def _stored(value):
    kind = type(value)
    if kind is float or kind is int:
        return value
    if kind is EscapedString:
        return value.value
    if kind is str:
        return (value,)
    if kind is list:
        return [_stored(item) for item in value]
    raise Uncacheable(kind.__name__)


def _plain(value):
    kind = type(value)
    if kind is str:
        return EscapedString(value)
    if kind is tuple:
        return value[0]
    if kind is list:
        return [_plain(item) for item in value]
    return value


def group_of(record):
    """The Group of a record."""
    name, args, attributes, groups = record
    return Group(name, [_plain(value) for value in args], [(key, _plain(value)) for key, value in attributes],
                 [group_of(group) for group in groups])


def converted(parsed):
    """The Group of a liberty-parser group, or None where it holds a value that the record cannot hold."""
    from liberty.types import EscapedString as ParsedString

    def value_of(value):
        kind = type(value)
        if kind is ParsedString and type(value.value) is str:
            return EscapedString(value.value)
        if kind is float or kind is int or kind is str:
            return value
        if kind is list:
            return [value_of(item) for item in value]
        raise Uncacheable(kind.__name__)

    def group(found):
        return Group(found.group_name, [value_of(value) for value in found.args],
                     [(attribute.name, value_of(attribute.value)) for attribute in found.attributes],
                     [group(child) for child in found.groups])

    try:
        return group(parsed)
    except Uncacheable:
        return None


# Cache folder

def folder():
    """The cache folder, or None where no home is known."""
    given = os.environ.get("ONLOADDELAY_CACHE")
    if given:
        return Path(given)
    xdg = os.environ.get("XDG_CACHE_HOME")
    if xdg and Path(xdg).is_absolute():
        return Path(xdg) / "onloaddelay"
    try:
        return Path.home() / ".cache" / "onloaddelay"
    except (RuntimeError, KeyError):
        return None


def entry_path(digest, kind, prefix="liberty"):
    """The cache file of a content's SHA-256 and a kind, or None where there is no cache folder."""
    found = folder()
    return None if found is None else found / f"{prefix}-{digest}-{kind}-v{VERSION}"


def _head(digest, kind, payload_digest):
    return b" ".join((MAGIC, str(VERSION).encode(), str(marshal.version).encode(), kind.encode(), digest.encode(),
                      payload_digest.encode())) + b"\n"


def load(path, digest, kind):
    """The Group stored for a content and kind, or None where the file is missing, of another version or garbled."""
    record = load_record(path, digest, kind)
    try:
        return None if record is None else group_of(record)
    except (ValueError, TypeError, IndexError):
        return None


def load_record(path, digest, kind):
    """The record stored for a content and kind, or None where the file is missing, of another version or garbled."""
    if path is None:
        return None
    try:
        data = path.read_bytes()
    except OSError:
        return None
    head, newline, payload = data.partition(b"\n")
    if not newline or head + newline != _head(digest, kind, hashlib.sha256(payload).hexdigest()):
        return None
    try:
        return marshal.loads(payload)
    except (EOFError, ValueError, TypeError):
        return None


def store(path, digest, kind, group):
    """Write the record of a Group, replacing the file at once; a folder that cannot be written is passed over."""
    store_record(path, digest, kind, group.record())


def store_record(path, digest, kind, record):
    """Write a record of built-in types, replacing the file at once; a folder that cannot be written is passed over."""
    # import on a write only, which a cached read never reaches
    import tempfile

    if path is None:
        return
    payload = marshal.dumps(record)
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=path.parent, prefix=f".{path.name}.", delete=False) as stream:
            temporary = Path(stream.name)
            stream.write(_head(digest, kind, hashlib.sha256(payload).hexdigest()) + payload)
        os.replace(temporary, path)
    except OSError:
        if temporary is not None:
            temporary.unlink(missing_ok=True)


# Reading

def read(path, kind=WHOLE):
    """The library group of a Liberty file, whole or with its timing and power groups cut out (PINS).

    The cache file of the file's content is taken where it is sound. Otherwise the text is parsed with
    liberty-parser and the cache file written again. Text that does not parse raises ParseError.
    """
    if kind not in KINDS:
        raise ValueError(f"kind {kind} is not one of {', '.join(KINDS)}")
    data = nets.read_bytes(path)
    digest = hashlib.sha256(data).hexdigest()
    where = entry_path(digest, kind)
    found = load(where, digest, kind)
    if found is not None:
        return found

    # parse and keep what the record can hold
    from liberty.parser import LibertyParserError, parse_liberty

    text = nets.decoded(path, data)
    if kind == PINS:
        text = nets.without_groups(text, path)
    try:
        parsed = parse_liberty(text)
    except LibertyParserError as error:
        raise ParseError(str(error)) from None
    group = converted(parsed)
    if group is None:
        return parsed
    store(where, digest, kind, group)
    return group


def read_json(path):
    """The parsed content of a JSON file, such as a stage table file, from the cache file of its content where sound.

    Text that is not JSON raises ValueError, and a missing or unreadable file NetError.
    """
    import json

    data = nets.read_bytes(path)
    digest = hashlib.sha256(data).hexdigest()
    where = entry_path(digest, JSON, prefix="json")
    found = load_record(where, digest, JSON)
    if found is not None:
        return found
    found = json.loads(data)
    store_record(where, digest, JSON, found)
    return found
