"""Entry point shared by the benches."""

import sys

from asaro import measure, spice, waves

# errors that mean the bench has no figure; anything else is a bug and keeps its traceback
ERRORS = (spice.SimulationError, measure.MeasureError, waves.WaveError)


def run(name, main, errors=()):
    """Call main(); on a bench error print one line naming the bench and exit with 1."""
    try:
        main()
    except (*ERRORS, *errors) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
