key grid.nm 5
key grid.nm 5
