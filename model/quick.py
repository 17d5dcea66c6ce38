#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cold").resolve()
    command = ["signoff", "sim", "signoff/pll.toml", "model", "--corner", "typ", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, MODEL_QUICK="1"), capture_output=True,
                            text=True)
    (folder / "signoff.log").parent.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)

    # The rows read none of the quick figures, so signoff's verdict is left out and the bench's own
    # log decides.
    log = folder / "spec" / "model" / "typ" / "command.log"
    if not log.is_file():
        print(result.stdout + result.stderr)
        print(f"quick cold start: no bench log at {log}")
        return 1
    text = log.read_text(errors="replace")
    print(text, end="")
    locked = re.search(r"^quick_locked = (\S+)", text, re.M)
    if not locked:
        print("quick cold start: the bench printed no quick_locked")
        return 1
    if float(locked.group(1)) != 1:
        print("quick cold start: no lock")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
