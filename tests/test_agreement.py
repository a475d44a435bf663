"""Tests of the model's agreement with the top level"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import conversions  # noqa: E402

from model import measure  # noqa: E402
from model import mikshape_model as model  # noqa: E402

CASES = Path(__file__).parent / "cases"


def recorded():
    record = json.loads((CASES / "agreement_tt.json").read_text())
    parameters = model.Parameters(**record["parameters"])
    return record, parameters


def agreement_at(record, parameters, aperture):
    """The recorded run's rms code difference with the model sampling at the given aperture."""
    offsets = np.array(record["offsets"])
    samples = [float(np.interp(-aperture, offsets, inputs)) for inputs in record["inputs"]]
    first = record["first"]
    codes = record["codes"][first:first + conversions.CODES]
    modelled = conversions.agreement_codes(samples, parameters, first, record["even"])
    return conversions.rms_lsb(modelled, codes)


def test_recorded_run_agrees_at_the_aperture_bench():
    print("converting the recorded tone with the block figures of its corner")
    record, parameters = recorded()
    assert agreement_at(record, parameters, parameters.aperture) == pytest.approx(record["model_rms_lsb"], abs=1e-9)
    assert record["model_rms_lsb"] <= 1


@pytest.mark.parametrize("shift", [0.5e-9, -0.5e-9])
def test_aperture_half_a_nanosecond_off_fails_the_row(shift):
    print(f"converting the recorded tone with the aperture {shift * 1e9:+.1f} ns off")
    record, parameters = recorded()
    assert agreement_at(record, parameters, parameters.aperture + shift) > 1


def test_rms_lsb_known_answer_and_bad_input():
    print("taking the rms code difference of known codes")
    assert conversions.rms_lsb([510, 512, 514, 512], [512, 512, 512, 512]) == pytest.approx(np.sqrt(2))
    assert conversions.rms_lsb([512, 512], [512, 514]) == pytest.approx(np.sqrt(2))
    with pytest.raises(measure.MeasureError):
        conversions.rms_lsb([512], [512, 512])
    with pytest.raises(measure.MeasureError):
        conversions.rms_lsb([], [])
