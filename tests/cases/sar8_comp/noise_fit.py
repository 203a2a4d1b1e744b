"""A noise fit for the comp bench's test: each value that the deck echoes as noise_seen, printed as noise_uv."""

import os
import re

with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log"), encoding="utf-8") as log:
    for line in log:
        match = re.match(r"noise_seen = (\S+)$", line.strip())
        if match:
            print(f"noise_uv = {match[1]}")
