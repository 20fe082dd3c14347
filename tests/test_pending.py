"""Pending list against the accuracy rows"""

import re

import pytest

from onloaddelay import pending
from onloaddelay.pending import PendingError

LEFT_OUT = "onloaddelay:liberty:sky130_fd_sc_hd__buf_8/ss_n40C_1v60/present  left out: 28.0% below the kit's tables"
HEAD = "# Open items, a row each: KEY  reason\n\n"


def pending_file(folder, *rows):
    path = folder / "pending"
    path.write_text(HEAD + "\n".join([LEFT_OUT, *rows]) + "\n")
    return path


def configuration_file(folder, text, limits=None):
    if limits is not None:
        (folder / "limits.toml").write_text(limits)
    path = folder / "onloaddelay.toml"
    path.write_text(text)
    return path


# today's files

def test_todays_list_passes():
    print(f"{pending.PENDING} against {pending.CONFIGURATION}")
    rows, specs = pending.check()
    print(f"{len(rows)} rows, spec rows {', '.join(specs)}")
    assert len(specs) == 13 and {"ceff_delay_share_buf", "ceff_shielding_share_buf", "s2p_far_end_share",
                                 "sink_arrival_share_inv", "sink_slew_share_buf", "wire_model_share"} <= set(specs)
    assert any(row.key == LEFT_OUT.split()[0] for row in rows)


# rows that stand an accuracy row on the list

@pytest.mark.parametrize("key", [
    "onloaddelay:spec:pin_delay_share_inv",
    "onloaddelay:spec:ceff_delay_share_buf/schematic",
    "onloaddelay:spec:pin_*_buf",
    "onloaddelay:spec",
    "*:spec:ceff_delay_share_inv",
    "onloaddelay-dense:spec:pin_slew_share_inv",
    "onloaddelay:arcs",
    "onloaddelay:arcs:onloaddelay__inv_lvt_4/tt_025C_1v80/cell_rise",
    "onloaddelay:reference",
    "onloaddelay:reference:ss_n40C_1v60",
    "onload*:reference:tt_025C_1v80",
    "onloaddelay:*",
    "plan:spec:pin_slew_share_buf",
    "plan:spec:ceff_*",
])
def test_accuracy_row_fails(tmp_path, key):
    path = pending_file(tmp_path, f"{key}  not met yet")
    print(f"{key} on a list with the left-out buf_8")
    with pytest.raises(PendingError, match=f"line 4: {re.escape(key)} "):
        pending.check(path)


def test_every_offending_row_is_named(tmp_path):
    path = pending_file(tmp_path, "plan:study:lvf  not built", "onloaddelay:arcs  missed", "plan:spec:ceff_delay_share_inv  missed")
    print("two offending rows around a fine one")
    with pytest.raises(PendingError) as error:
        pending.check(path)
    assert "line 5: onloaddelay:arcs " in str(error.value) and "line 6: plan:spec:ceff_delay_share_inv " in str(error.value)
    assert "plan:study:lvf" not in str(error.value)


# rows that merely resemble them

@pytest.mark.parametrize("key", [
    "plan:study:s2p_far_end",
    "plan:spec:timed_path",
    "plan:spec:pin_delay_share",
    "plan:spec:pin_delay_share_inv_corner",
    "plan:review:arcs",
    "onloaddelay:spec:timed_path",
    "onloaddelay:spec:pin_delay_share_in",
    "onloaddelay:liberty:sky130_fd_sc_hd__clkinv_4/ss_n40C_1v60/present",
    "onloaddelay:faults:no_shielding",
    "onloaddelayx:arcs",
    "uart:reference",
])
def test_resembling_row_passes(tmp_path, key):
    path = pending_file(tmp_path, f"{key}  open")
    print(f"{key} is not an accuracy row of the configuration")
    rows, _ = pending.check(path)
    assert [row.key for row in rows] == [LEFT_OUT.split()[0], key]


def test_included_spec_row_counts(tmp_path):
    configuration = configuration_file(tmp_path, 'include = "limits.toml"\nname = "onloaddelay"\n',
                                       limits='kind = "models"\n\n[[spec]]\nname = "locked_row"\nfigure = "b.f"\nmax = 1\n')
    print("a spec row that only the included limits file holds")
    assert pending.read_configuration(configuration, tmp_path).specs == ("locked_row",)
    with pytest.raises(PendingError, match="plan:spec:locked_row plans spec row locked_row"):
        pending.check(pending_file(tmp_path, "plan:spec:locked_row  later"), configuration, tmp_path)


def test_name_defaults_to_the_file_name(tmp_path):
    configuration = configuration_file(tmp_path, '[[spec]]\nname = "row"\nfigure = "b.f"\nmax = 1\n')
    print(f"no name in {configuration.name}, so keys begin with {configuration.stem}")
    with pytest.raises(PendingError, match="onloaddelay:spec:row stands spec row row"):
        pending.check(pending_file(tmp_path, "onloaddelay:spec:row  later"), configuration, tmp_path)


# missing and garbled input

def test_missing_pending_file_fails(tmp_path):
    print(f"no pending list in {tmp_path}")
    with pytest.raises(PendingError, match="pending is missing"):
        pending.check(tmp_path / "pending")


def test_unreadable_pending_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"onloaddelay:arcs  \xff\xfe missed\n")
    print("a pending list that is not UTF-8")
    with pytest.raises(PendingError, match="cannot read"):
        pending.check(path)


@pytest.mark.parametrize("line, message", [
    ("onloaddelay  no check named", "is not NAME:CHECK"),
    ("onloaddelay::arcs  empty check", "is not NAME:CHECK"),
    (":arcs  empty name", "is not NAME:CHECK"),
    ("plan:spec:  empty item", "is not NAME:CHECK"),
    ("plan:study:lvf", "has no reason"),
])
def test_unparsed_line_fails(tmp_path, line, message):
    path = pending_file(tmp_path, line)
    print(f"unparsed line: {line}")
    with pytest.raises(PendingError, match=f"line 4: .*{message}"):
        pending.check(path)


def test_missing_configuration_fails(tmp_path):
    print(f"no configuration in {tmp_path}")
    with pytest.raises(PendingError, match="onloaddelay.toml is missing"):
        pending.check(pending_file(tmp_path), tmp_path / "onloaddelay.toml")


@pytest.mark.parametrize("text, limits, message", [
    ('name = "onloaddelay"\n[[spec]\nname = "row"\n', None, "cannot parse"),
    ('[[spec]]\nfigure = "b.f"\nmax = 1\n', None, "row 1 has no name"),
    ('include = "limits.toml"\n', None, "limits.toml is missing"),
    ('include = "limits.toml"\n', "kind = models\n", "cannot parse"),
    ('include = "$PDK_ROOT/limits.toml"\n', None, "does not expand"),
    ('name = "onloaddelay-$variant"\n', None, "not a plain name"),
])
def test_garbled_configuration_fails(tmp_path, text, limits, message):
    configuration = configuration_file(tmp_path, text, limits)
    print(f"configuration {text.splitlines()[0]!r}, limits {limits!r}")
    with pytest.raises(PendingError, match=re.escape(message)):
        pending.check(pending_file(tmp_path), configuration, tmp_path)
