"""Benches of zarc and the cases they read."""
