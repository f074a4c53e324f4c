"""flipcapture standard-cell library tools."""
