# Not a dict
name garbled
primitive delay_cell ring
{ unbalanced
