"""ORFS flow for the Kitedge library: platform, pipe8 block, checks and report."""
