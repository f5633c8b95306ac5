The records of the model and its runs are listed here once they are made.
