# case: a datasheet with every block of the generator

Text before the blocks stays as it is.

<!-- tables:run begin -->
<!-- tables:run end -->
<!-- tables:timing begin -->
old timing text
<!-- tables:timing end -->
<!-- tables:corners begin -->
<!-- tables:corners end -->
<!-- tables:offset begin -->
<!-- tables:offset end -->
<!-- tables:noise begin -->
<!-- tables:noise end -->
<!-- tables:supply begin -->
<!-- tables:supply end -->
<!-- tables:cells begin -->
<!-- tables:cells end -->
<!-- tables:faults begin -->
<!-- tables:faults end -->
<!-- tables:model begin -->
<!-- tables:model end -->

Text after the blocks stays as it is.
