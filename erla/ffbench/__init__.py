"""The S-7 flip-flop bench (see erla/ffbench/figures.py for the whole list of definitions)."""
