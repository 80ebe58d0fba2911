import os
import sys

from .cli import main

rc = main()
if rc == 130:
    # stopped by a signal: leave at once, without the interpreter's finalisation (it
    # waits for the pools' threads, and a further Ctrl-C arriving while it tears the
    # signal handlers down ended the process by the signal, exit -2, in CI's test)
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(rc)
sys.exit(rc)
