key grid.nm 5
exec touch /tmp/domlay_rule_table_ran
