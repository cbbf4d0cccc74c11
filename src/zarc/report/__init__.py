"""Error reports of timing models."""
