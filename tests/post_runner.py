# Post-script runner for tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run_post_script(module, directory, **environment):
    """(exit code, printed figures, standard error) of one post script run on a folder."""
    variables = dict(os.environ, SIGNOFF_DIR=str(directory), **environment)
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=variables,
                            capture_output=True, text=True)

    # collect the name = value lines
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr
