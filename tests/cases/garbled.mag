this is not a layout
