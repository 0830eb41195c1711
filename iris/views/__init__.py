"""Writers of views from the layouts and the extracted netlists."""
