"""bowgm: equation-based sizing of duty-cycled converter amplifiers on SKY130.

Run as `python -m bowgm` from the project root; never installed (design review DR-12).
"""
