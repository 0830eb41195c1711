# Template test input: MACRO a is never closed
MACRO a
  SIZE 1 BY 1 ;
