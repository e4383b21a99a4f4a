# ----------------------------------------------------------------------------
# test_datasheet_table.py  Worst values for the datasheet's table
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

LOWER = {"name": "gain_mid", "figure": "gain.gain_db", "min": 8, "unit": "dB", "about": "Gain"}
UPPER = {"name": "trim_step", "figure": "model.step_db", "max": 0.3, "unit": "dB", "about": "Step"}


def test_worst_is_the_lowest_against_a_minimum_either_order():
    values = [("tt", 10.5), ("ss_cold temp=85", 9.06), ("ff_hot", 11.9)]
    assert datasheet_table.worst(LOWER, values)[:2] == ("ss_cold temp=85", 9.06)
    assert datasheet_table.worst(LOWER, values[::-1])[:2] == ("ss_cold temp=85", 9.06)


def test_worst_is_the_highest_against_a_maximum_either_order():
    values = [("tt", 0.2995), ("ss_cold", 0.2826), ("ff_hot", 0.31)]
    assert datasheet_table.worst(UPPER, values)[:2] == ("ff_hot", 0.31)
    assert datasheet_table.worst(UPPER, values[::-1])[:2] == ("ff_hot", 0.31)


def test_rows_status_and_source():
    rows = datasheet_table.table([LOWER, UPPER], {"gain_mid": [("tt", 7.5)],
                                                  "trim_step": [("tt", 0.29)]}, {"gain_mid"})
    assert rows[0][-1] == "missed, pending" and rows[0][-2] == "extracted core"
    assert rows[1][-1] == "met" and rows[1][-2] == "model"


def test_missing_row_or_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([LOWER], {}, set())
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain_mid,tt,ten,dB,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(garbled))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(tmp_path / "none.csv"))


def test_pending_keys_hold_only_their_own_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\neasmix:spec:wake      reason\neasmix_*:spec:power   reason\n"
                    "easmix_iq:faults      not a row\n")
    keys = datasheet_table.read_pending(str(path))
    assert datasheet_table.pending_rows(keys, "easmix") == {"wake"}
    assert datasheet_table.pending_rows(keys, "easmix_iq") == {"power"}
    assert datasheet_table.config_name("signoff/easmix_iq.limits.toml") == "easmix_iq"
    assert datasheet_table.config_name("signoff/easmix.toml") == "easmix"


def write_run(tmp_path):
    limits = tmp_path / "easmix.limits.toml"
    limits.write_text('[[spec]]\nname = "gain_mid"\nfigure = "gain.gain_db"\nmin = 8\nunit = "dB"\n'
                      'about = "Gain"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain_mid,tt,10.5,dB,extracted\n")
    pending = tmp_path / "pending"
    pending.write_text("")
    return str(limits), str(values), str(pending)


def test_source_named_per_configuration(tmp_path):
    limits, values, pending = write_run(tmp_path)
    output = tmp_path / "table.rst"
    assert datasheet_table.main(["--run", "a run", "--pending", pending,
                                 "--config-source", limits, values, "extracted core and loop",
                                 str(output)]) == 0
    assert "extracted core and loop" in output.read_text()
    assert datasheet_table.main(["--run", "a run", "--pending", pending,
                                 "--config", limits, values, str(output)]) == 0
    assert "extracted core " in output.read_text() and "and loop" not in output.read_text()


def test_no_configuration_fails(tmp_path):
    _, _, pending = write_run(tmp_path)
    assert datasheet_table.main(["--run", "a run", "--pending", pending, str(tmp_path / "table.rst")]) == 1
