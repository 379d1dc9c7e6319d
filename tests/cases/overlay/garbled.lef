# overlay case: not LEF at all
this file holds { no sites and no macros }
