# ------------------------------------------------------------------------------
# modelbench.py    block runs and the peak-distortion model at one corner
# ------------------------------------------------------------------------------

from lustrel.runs import BenchError


def main():
    raise BenchError("the model bench is not built yet")
