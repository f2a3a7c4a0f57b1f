# Design review

The plan was reviewed before any circuit existed, and a second reading of the plan against the
specification followed. This page keeps, for each finding, the failing case, the fix that the
design carries and the run or test that shows it handled today. Where the design departs from
the plan, the reason and the run that showed it are given at the end.

## Findings of the first review

| id | failing case | severity | fix in the design | shown by | status |
|---|---|---|---|---|---|
REVIEW_TABLE

## Cases of the second reading

| case | failing case | fix or reason | shown by | status |
|---|---|---|---|---|
CASES_TABLE

## Departures from the plan

DEPARTURES
