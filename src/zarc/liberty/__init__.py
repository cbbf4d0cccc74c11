"""NLDM Liberty characterisation."""
