"""Frequencies, limits and physical constants the measurements are judged by."""

# carrier and sweeps
CARRIER_HZ = 1575.42e6
BAND_HZ = (1555e6, 1595e6)
STABILITY_SPAN_HZ = (0.1e9, 10e9)

# Touchstone files keep seven significant digits, so sweep ends are compared with this relative slack
FREQUENCY_SLACK = 1e-6

# noise
SOURCE_OHMS = 50.0
REFERENCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23

# start-up
SETTLE_TOLERANCE = 0.05
FINAL_FRACTION = 0.01
FINAL_MIN_SAMPLES = 5
SETTLED_SHARE = 1 / 3

# tone fit
TONE_WINDOW_S = 200e-9
GRID_POINTS_PER_PERIOD = 32
MIN_STEPS_PER_PERIOD = 10
