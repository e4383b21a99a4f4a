# ----------------------------------------------------------------------------
# test_attempt_records.py  The lock's out-of-reach records exist in the project
# ----------------------------------------------------------------------------
# signoff 1.6c reads each out_of_reach record as a file name, and the lock
# cites its records as entries of the failures document and CI runs by
# commit, so its own check fails the row (pending, 'tool:'). This check
# stands in: each record must name an entry that the failures document
# holds or a commit that the history holds.

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table  # noqa: E402

ENTRY = re.compile(r"^easmix failures, entry (\d+): \S")
RUN = re.compile(r"^CI run of ([0-9a-f]{7,40})\b")


def entries(failures_text):
    """Numbers of the failures document's entries: 'N. title' over '===='."""
    lines = failures_text.splitlines()
    return {int(m.group(1)) for line, under in zip(lines, lines[1:])
            if (m := re.match(r"^(\d+)\. \S", line)) and re.fullmatch(r"=+", under)}


def missing(records, failures_text, has_commit):
    """Records that name nothing the project holds; an unread one raises."""
    held = entries(failures_text)
    lost = []
    for record in records:
        if m := ENTRY.match(record):
            if int(m.group(1)) not in held:
                lost.append(record)
        elif m := RUN.match(record):
            if not has_commit(m.group(1)):
                lost.append(record)
        else:
            raise ValueError(f"unread out_of_reach record: {record!r}")
    return lost


def in_history(commit):
    run = subprocess.run(["git", "-C", ROOT, "cat-file", "-e", f"{commit}^{{commit}}"],
                         capture_output=True)
    return run.returncode == 0


DOC = "6. Span short\n==============\n\ntext\n\n21. With steps\nof 0.3 dB\n"


def test_entries_need_their_underline():
    assert entries(DOC) == {6}


def test_named_entry_and_commit_are_found_and_others_are_not():
    records = ["easmix failures, entry 6: first", "easmix failures, entry 21: second",
               "CI run of abc1234 with the loop: 1.9 dB"]
    assert missing(records, DOC, lambda c: c == "abc1234") == [records[1]]
    assert missing(records, DOC, lambda c: False) == [records[1], records[2]]


@pytest.mark.parametrize("record", ["", "failures entry 6", "easmix failures, entry six: x",
                                    "CI run of zz: 2 dB"])
def test_a_garbled_record_fails(record):
    with pytest.raises(ValueError):
        missing([record], DOC, lambda c: True)


def test_the_locks_records_are_held():
    spec = datasheet_table.read_limits(os.path.join(ROOT, "signoff", "easmix.limits.toml"))
    with open(os.path.join(ROOT, "doc", "failures.rst")) as handle:
        failures = handle.read()
    rows = [row for row in spec if "out_of_reach" in row]
    assert [row["name"] for row in rows] == ["trim_span_up"]
    for row in rows:
        assert len(row["out_of_reach"]) >= 3
        assert missing(row["out_of_reach"], failures, in_history) == []
