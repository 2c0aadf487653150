# ==============================================================================
# test_plant_params.py        Logic bench plant record and converter tables
# ==============================================================================
import json

import numpy as np
import pytest

from gamrel import plant_params
from gamrel_model import store
from gamrel_model.plant import plant_dtc_table, stretched_taps


def model_record():
    record = json.loads(plant_params.RECORD.read_text())
    del record["generator"]
    return record


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_committed_record_names_its_generator_and_corner():
    record = json.loads(plant_params.RECORD.read_text())
    assert record["generator"] == plant_params.GENERATOR
    assert record["corner"] == "tt" and len(record["commit"]) == 40
    params = store.load_params(record, "2.97")
    # the built converter: about 1.9 ps fine steps, a tap of about 29 of them
    table = params.dtc_table()
    fine = (table[31] - table[0]) / 31
    assert 1.5e-12 < fine < 2.5e-12
    assert 26 < (table[32] - table[0]) / fine < 33


def test_record_is_copied_with_its_generator(tmp_path):
    source = tmp_path / "model_params.json"
    source.write_text(json.dumps(model_record()))
    written = json.loads(plant_params.write_record(source, tmp_path / "plant.json").read_text())
    assert written == dict(model_record(), generator=plant_params.GENERATOR)


@pytest.mark.parametrize("change", [
    dict(corner="ss"), dict(commit="unknown"), dict(commit=""), dict(channels={}), dict(format="other"),
])
def test_wrong_record_fails(tmp_path, change):
    source = tmp_path / "model_params.json"
    source.write_text(json.dumps(dict(model_record(), **change)))
    with pytest.raises(ValueError):
        plant_params.plant_record(source)


def test_garbled_record_fails(tmp_path):
    source = tmp_path / "model_params.json"
    source.write_text(plant_params.RECORD.read_text()[:400])
    with pytest.raises(ValueError):
        plant_params.plant_record(source)
    record = model_record()
    del record["channels"]["2.97"]["c3"]
    source.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        plant_params.plant_record(source)
    with pytest.raises(ValueError):
        plant_params.plant_record(tmp_path / "absent.json")


# ------------------------------------------------------------------------------
# Stretched taps
# ------------------------------------------------------------------------------

def test_stretched_taps_keep_fine_steps():
    table = plant_dtc_table(fine_step_s=2e-12, span_over_tap=31 / 29)
    stretched = stretched_taps(table, 34.0)
    assert stretched[32] - stretched[0] == pytest.approx(68e-12)
    assert stretched[480] - stretched[0] == pytest.approx(15 * 68e-12)
    assert np.allclose(np.diff(stretched.reshape(16, 32), axis=1), 2e-12, rtol=1e-9, atol=0)
    assert stretched[0] == table[0]


@pytest.mark.parametrize("table, fine_per_tap", [
    (np.zeros(100), 34.0), (np.full(512, np.nan), 34.0), (plant_dtc_table(), 0.0), (plant_dtc_table(), "34"),
    (plant_dtc_table()[::-1].copy(), 34.0),
])
def test_bad_stretch_fails(table, fine_per_tap):
    with pytest.raises(ValueError):
        stretched_taps(table, fine_per_tap)
