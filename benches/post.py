#!/usr/bin/env python3
"""Bench post-processing entry point"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ustboost.post import main  # noqa: E402

sys.exit(main(sys.argv))
