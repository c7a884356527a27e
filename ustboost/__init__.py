"""Measurement and model code of the ustboost write-assist slice."""
