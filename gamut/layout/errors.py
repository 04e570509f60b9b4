class LayoutError(ValueError):
    pass
