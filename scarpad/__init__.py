# ----------------------------------------------------------------------------
# scarpad    3.3 V cell library generator for IHP SG13G2
# ----------------------------------------------------------------------------

class ScarpadError(Exception):
    """A refusal that names its entry or file, printed as one line."""
