"""Abstract views generated from the cell layouts.

lef: `python -m kitedge.views.lef` writes lib/kitedge.lef (every cell in CELLS) and
lib/kitedge_site.lef (our SITE); `python -m kitedge.views.lef --check` verifies them.
"""
