"""Argent-Delta's behavioural model (numpy): the compensated stage's charge equations so far."""
