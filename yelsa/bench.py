"""What every command bench prints at its end, and how it exits."""
import resource
import sys
import time

from yelsa.linearity import MeasurementError


def print_usage(started=None):
    """CPU seconds of the simulators the bench ran, and its wall time when a start is given."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if started is not None:
        print(f"wall_s = {time.time() - started:.0f}")


def run_bench(name, main, failures=(MeasurementError,)):
    """Exit with main's status; a measurement that fails prints why and exits 1."""
    try:
        status = main()
    except failures as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status)
