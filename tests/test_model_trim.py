import pytest

from enna import model, model_records

# Forty samples a mode keep the three searches near half a minute of Icarus.
SAMPLES = 40


@pytest.mark.parametrize("gain", model.GAINS)
def test_trim_search_on_the_model_in_each_mode(tmp_path, gain):
    # block figures and mismatch spread that make model-trim recorded for the mode
    case_gain, parameters, figure_spread = model_records.read_trim_case(model_records.trim_case_path(gain))
    assert case_gain == gain

    before, residuals = model_records.prove_trim(parameters, figure_spread, gain, SAMPLES, tmp_path)
    worst, within = model_records.trim_summary(residuals)
    print(f"gain {gain}: worst offset before trim {max(before):.3f} mV, worst residual {worst:.3f} mV")
    assert len(residuals) == SAMPLES
    assert worst <= model_records.TRIM_LIMIT_MV
    assert within == 1.0
