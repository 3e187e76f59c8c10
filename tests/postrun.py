import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder):
    """Run a bench's post script on a run folder; its exit code and printed figures."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures
