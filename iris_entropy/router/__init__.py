"""Channel router for HBT blocks: device rows, Metal2 trunks in channels, Metal3 columns.

See :mod:`.block` for the flow and :mod:`.rules` for the fabric dimensions.
"""
from .block import BlockResult, BlockSpec, build_block

__all__ = ["BlockResult", "BlockSpec", "build_block"]
