"""Wire models of the architecture's wire classes."""
