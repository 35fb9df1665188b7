"""Measurements of the Ashkip benches: codes, thresholds, DNL, power."""
