class LayoutError(Exception):
    pass
