"""Entry point shared by the benches."""

import resource
import sys

from asaro import measure, spice, waves

# errors that mean the bench has no figure; anything else is a bug and keeps its traceback
ERRORS = (spice.SimulationError, measure.MeasureError, waves.WaveError)


def cpu_seconds():
    """User and system time of this process and of its finished children (the ngspice runs)."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                             resource.getrusage(resource.RUSAGE_CHILDREN)))


def run(name, main, errors=()):
    """Call main() and print the bench's CPU time; on a bench error print one line naming the bench and exit with 1."""
    try:
        main()
    except (*ERRORS, *errors) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.1f}")
