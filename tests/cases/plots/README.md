Cases of scripts/plots.py (tests/test_plots.py).

sfdr/: a run folder in the form the plot's hook reads from the model's sfdr bench: a 64-bin
spectrum (25 kHz bins; the tone at 100 kHz at 0 dB, its 2nd and 3rd harmonics at -72 dB, the rest
near -110 dB) and command.log printing sfdr_db = 72.0.
model/: a model bench's run folder that prints gain_500k_db but not the names of
plots.MODEL_POINTS, which the response plot's model hook must refuse.
