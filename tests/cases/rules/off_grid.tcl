key grid.nm 5
key contact.size 172
