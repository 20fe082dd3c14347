"""Parsed Liberty cache"""

import hashlib
import os
import re
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from onloaddelay import calculate, cli, jobs, libertycache, nets

SAMPLE = nets.SAMPLE_LIBRARY
CELL = "onloaddelay__buf_hvt_16"
CAPACITANCE = re.compile(r"^\s*capacitance : ([0-9.eE+-]+);", re.M)


@pytest.fixture
def library(tmp_path, monkeypatch):
    """A copy of the Liberty sample, read through a cache folder of its own."""
    monkeypatch.setenv("ONLOADDELAY_CACHE", str(tmp_path / "cache"))
    path = tmp_path / "sample.lib"
    path.write_text(SAMPLE.read_text())
    yield path
    forget()


def forget():
    for reader in (calculate._library, calculate._receiver_library, nets._liberty_pins):
        reader.cache_clear()


def entry(path, kind=libertycache.WHOLE):
    return libertycache.entry_path(hashlib.sha256(path.read_bytes()).hexdigest(), kind)


def readings(path):
    """What calc reads of a Liberty file: the Library, the receiver tables and the pin capacitances."""
    forget()
    tables = calculate.receiver_tables([path], CELL, "A")
    return (calculate.read_library(path), {name: [array.tolist() for array in arrays] for name, arrays in tables.items()},
            nets._liberty_pins(str(path.resolve()), path.stat().st_mtime_ns, path.stat().st_size))


def test_cached_read_equals_uncached_read(library):
    print("the sample read once into an empty cache, then from the cache")
    uncached = readings(library)
    assert all(entry(library, kind).is_file() for kind in libertycache.KINDS)
    assert readings(library) == uncached

    print("each cached group against liberty-parser's own tree of the same text")
    text = library.read_text()
    for kind, parsed in ((libertycache.WHOLE, text), (libertycache.PINS, nets.without_groups(text, library))):
        cached = libertycache.read(library, kind)
        assert type(cached) is libertycache.Group
        assert cached.record() == libertycache.converted(parse_liberty(parsed)).record()


def test_changed_file_gives_the_new_value(library):
    print(f"the pin capacitance of {CELL} A raised by 3 fF after the first read")
    before = readings(library)[2][CELL]["A"][1]
    text = library.read_text()
    found = CAPACITANCE.search(text, text.index(f'cell ("{CELL}")'))
    value = float(found[1]) + 0.003
    library.write_text(text[:found.start(1)] + f"{value:.9g}" + text[found.end(1):])
    after = readings(library)[2][CELL]["A"][1]
    print(f"{before:.6e} F before, {after:.6e} F after")
    assert before == pytest.approx(float(found[1]) * 1e-12, rel=1e-12, abs=0)
    assert after == pytest.approx(value * 1e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("damage", ["flipped byte", "truncated", "other version"])
def test_damaged_cache_file_is_parsed_again(library, monkeypatch, damage):
    print(f"a cache file with a {damage}, its record doctored to another supply")
    expected = libertycache.read(library).record()
    path, digest = entry(library), hashlib.sha256(library.read_bytes()).hexdigest()
    doctored = libertycache.read(library)
    doctored.attributes = [(name, 9.9 if name == "nom_voltage" else value) for name, value in doctored.attributes]
    version = libertycache.VERSION
    if damage == "other version":
        monkeypatch.setattr(libertycache, "VERSION", version + 1)
    libertycache.store(path, digest, libertycache.WHOLE, doctored)
    monkeypatch.setattr(libertycache, "VERSION", version)
    data = path.read_bytes()
    if damage == "flipped byte":
        data = data[:-10] + bytes([data[-10] ^ 1]) + data[-9:]
    elif damage == "truncated":
        data = data[:len(data) // 2]
    path.write_bytes(data)
    assert libertycache.read(library).record() == expected
    assert calculate.read_library(library).vdd == 1.8
    print("the cache file is written again")
    assert path.read_bytes() != data and libertycache.load(path, digest, libertycache.WHOLE).record() == expected


def test_unwritable_cache_folder_still_reads(library, monkeypatch):
    print("a cache folder under a plain file")
    blocker = library.parent / "blocker"
    blocker.write_text("")
    monkeypatch.setenv("ONLOADDELAY_CACHE", str(blocker / "cache"))
    found = readings(library)
    assert found[0].corner == "tt_025C_1v80" and found[0].vdd == 1.8 and found[1] and found[2][CELL]["A"][1] > 0
    assert not blocker.is_dir()


@pytest.mark.parametrize("earlier", [True, False], ids=["cache entry", "no cache entry"])
def test_garbled_liberty_fails_by_name(library, capsys, earlier):
    print(f"a Liberty file cut short, {'after' if earlier else 'without'} a cached read of its whole text")
    if earlier:
        readings(library)
        assert entry(library).is_file()
    library.write_text(library.read_text()[:3000] + "\ncell (x) { pin (A) { capacitance : ; }\n")
    forget()
    status = cli.main(["calc", "--lib", str(library), "--spef", str(nets.FOLDER / "long_04.spef"), "--driver",
                       "onloaddelay__inv_lvt_4", "--slew", "40ps"])
    error = capsys.readouterr().err
    print(error)
    assert status == cli.STOPPED
    assert len(error.strip().splitlines()) == 1 and f"cannot parse {library}" in error


def test_cached_read_imports_neither_parser_nor_sympy(library):
    print("the three readers in a fresh process on a warm cache")
    readings(library)
    script = ("import sys\n"
              "from pathlib import Path\n"
              "from onloaddelay import calculate, nets\n"
              f"path = Path({str(library)!r})\n"
              f"assert calculate.receiver_tables([path], {CELL!r}, 'A')\n"
              "calculate.read_library(path)\n"
              "nets._liberty_pins(str(path.resolve()), path.stat().st_mtime_ns, path.stat().st_size)\n"
              "print(sorted(name for name in sys.modules if name.split('.')[0] in ('liberty', 'sympy')))\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=jobs.ROOT,
                          env=dict(os.environ))
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and done.stdout.strip() == "[]"


@pytest.mark.built
def test_calc_writes_the_same_csv_from_the_cache(tmp_path, monkeypatch, capsys):
    print("onloaddelay calc on long_04 with the built library, on an empty cache and then on the cache it wrote")
    library = jobs.ROOT / "build" / "lib" / "onloaddelay__tt_025C_1v80.lib"
    tables = jobs.ROOT / "build" / "tables" / "tt_025C_1v80"
    assert library.is_file() and tables.is_dir(), "make build wrote no tt_025C_1v80 library or tables"
    monkeypatch.setenv("ONLOADDELAY_CACHE", str(tmp_path / "cache"))
    written = []
    for name in ("cold", "warm"):
        forget()
        written.append(tmp_path / f"{name}.csv")
        status = cli.main(["calc", "--lib", str(library), "--spef", str(nets.FOLDER / "long_04.spef"), "--driver",
                           "onloaddelay__inv_lvt_4", "--slew", "40ps", "--tables", str(tables), "--csv", str(written[-1])])
        assert status == cli.DONE, capsys.readouterr().err
    assert list((tmp_path / "cache").glob("liberty-*"))
    print(written[1].read_text())
    assert written[0].read_bytes() == written[1].read_bytes()


# stage table files

def test_json_from_the_cache_equals_the_file_and_follows_a_change(tmp_path, monkeypatch):
    import json
    monkeypatch.setenv("ONLOADDELAY_CACHE", str(tmp_path / "cache"))
    path = tmp_path / "stages.json"
    path.write_text(json.dumps({"cell": "x", "values": [0.1, -2.5e-15, 3]}))
    first = libertycache.read_json(path)
    where = libertycache.entry_path(hashlib.sha256(path.read_bytes()).hexdigest(), libertycache.JSON, prefix="json")
    print(f"first read wrote {where.name}")
    assert where.is_file() and libertycache.read_json(path) == first == json.loads(path.read_text())

    print("a garbled cache file is read again from the JSON file")
    where.write_bytes(where.read_bytes()[:-3] + b"xyz")
    assert libertycache.read_json(path) == first

    print("a changed file gives its new value")
    path.write_text(json.dumps({"cell": "x", "values": [0.2]}))
    assert libertycache.read_json(path)["values"] == [0.2]

    print("text that is not JSON fails")
    path.write_text("{")
    with pytest.raises(ValueError):
        libertycache.read_json(path)
