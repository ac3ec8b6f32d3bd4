import os
import sys
import traceback


def finish(main, crash_status=1):
    """Runs the main of a klayout -zz script and leaves KLayout with its status.

    A refusal (SystemExit with a message) or a crash gives crash_status. os._exit is used so that the status is
    exactly this one, after both streams are flushed.
    """
    try:
        status = main()
    except SystemExit as stop:
        print(stop, file=sys.stderr)
        status = crash_status
    except Exception:
        traceback.print_exc()
        status = crash_status
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)
