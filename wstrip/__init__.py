"""Measurements, trim search and simulation helpers of the warden-strip channel."""
