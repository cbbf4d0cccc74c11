"""Stage and ring cases and their transistor-level references."""
