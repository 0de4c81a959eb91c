"""settle_us of the startup bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import wave  # noqa: E402

if __name__ == "__main__":
    t, (err,) = wave.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup_wave.txt",
                                 nvec=1)
    print(f"settle_us = {wave.settle_time(t, err, 0.0, 0.010, 0.0) * 1e6:.6g}")
