# Template test input: END names another block
MACRO a
  SIZE 1 BY 1 ;
END b
