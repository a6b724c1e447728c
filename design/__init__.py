"""Design scripts of papstack28 (run from the project root, for example python3 design/stacked_cell.py)."""
