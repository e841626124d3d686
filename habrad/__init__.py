# ============================================================================
# __init__.py    Habrad measurement package
# ============================================================================

from .raw import RawFileError, read

__all__ = ["RawFileError", "read"]
