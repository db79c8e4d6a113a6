"""Measurements and the behavioural model of the viepipe stage."""
