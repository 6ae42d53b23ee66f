"""One exception family, so callers and the CLI can print one clear line."""


class IrisError(Exception):
    """Base for every error the project raises on purpose."""


class KitError(IrisError):
    """The process kit (or a file inside it) is missing or unreadable."""


class ParamRangeError(IrisError, ValueError):
    """A device parameter outside the kit's range (a ValueError too, for callers that test for one)."""


class ToolError(IrisError):
    """An external tool (KLayout, ngspice, Magic ...) is missing or failed."""
