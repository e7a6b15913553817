"""JEWIL behavioural models."""
