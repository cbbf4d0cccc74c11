"""Export of the models."""
