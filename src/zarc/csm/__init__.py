"""Current-source models."""
