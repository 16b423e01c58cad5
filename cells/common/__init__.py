# Shared sub-blocks
