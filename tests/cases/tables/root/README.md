# Case

<!-- results: written by doc/tables.py from the run's values -->
<!-- end of results -->
