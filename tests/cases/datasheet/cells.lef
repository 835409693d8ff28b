MACRO cell_a
  CLASS CORE ;
  SIZE 2.0 BY 4.0 ;
END cell_a
MACRO cell_b
  SIZE 1.5 BY 4.0 ;
END cell_b
