"""loop_b bench: run B of the transistor loop, a 1000 ppm reference frequency step after cycle 2.

The same deck, preparation and per-cycle report as the loop bench (benches/hatch/loop.py), with
its own tuning and fitting at the corner. The DCO's frequency over each feedback cycle is the
trace compared with the model (freq_step_err_pct: the change since cycle 3, the first after the
step, as the mean of cycles 8 to 10, model minus transistors over the transistors' change).
"""
from .loop import main_b as main  # noqa: F401
