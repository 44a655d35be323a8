* Test input with no statement at all
