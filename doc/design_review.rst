.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the Sniffhold plan
.. ---------------------------------------------------------------------------

=========================
Sniffhold design review
=========================

1 Scope
=======

The plan of the macro was reviewed twice before circuits were designed, by
readers who had only the specification and the plan. They worked concrete
cases by hand and reported faults that they could show. The first review
gave findings R1 to R7, which were fixed in the plan itself. The second gave
cases C1 to C3, which were each settled by the shortest simulation that shows
them, or by the logic's directed test. The state after the first-cut macro is
given in the last column of each table.

2 First review
==============

The findings of the first review are listed in the following table.

STATUS_TABLE_1

3 Second review
===============

The cases of the second review are listed in the following table.

STATUS_TABLE_2
