"""Measurement code of papstack28's RF benches.

Each bench's post script (``python3 -m measure.sparam``, ``python3 -m measure.compress``)
reads what its deck wrote in $SIGNOFF_DIR and prints figures as ``name = number``.
A figure that cannot be measured soundly is not printed at all, so its row fails.
"""
