"""Argent-Delta's own measurement code: the bitstream decimator used by the whole-circuit bench."""
