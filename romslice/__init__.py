"""Product code of the romslice comparator channel: readers, search and deck headers."""
