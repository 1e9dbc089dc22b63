# ==============================================================================
# asap7_platform.py    file lists of the ORFS asap7 platform
# ==============================================================================

import os
import subprocess
from pathlib import Path

FLOW_HOME    = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms/asap7"


class PlatformError(RuntimeError):
    pass


def files(*names):
    """Files that the platform's config.mk lists under each variable name, checked to exist.

    The variables are expanded by make itself, so a change of VT (ASAP7_USE_VT in the
    environment) or of the kit's file names reaches the benches unchanged.
    """
    makefile = (f"PLATFORM_DIR := {PLATFORM_DIR}\n"
                "include $(PLATFORM_DIR)/config.mk\n"
                "print:\n" + "".join(f"\t@echo $({name})\n" for name in names))
    try:
        run = subprocess.run(["make", "-s", "-f", "-", "print"], input=makefile,
                             capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise PlatformError(f"the asap7 platform settings could not be read: {problem}") from None
    lines = run.stdout.splitlines()
    if run.returncode != 0 or len(lines) != len(names):
        raise PlatformError("the asap7 platform settings could not be read: "
                            f"{run.stderr.strip()[-400:]}")
    found = {}
    for name, line in zip(names, lines):
        paths = [Path(word) for word in line.split()]
        if not paths:
            raise PlatformError(f"the asap7 platform sets no {name}")
        for path in paths:
            if not path.is_file():
                raise PlatformError(f"{name} file {path} is missing")
        found[name] = paths
    return found
