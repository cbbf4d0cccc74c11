"""Ring predictor."""
