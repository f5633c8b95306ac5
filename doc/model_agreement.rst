The agreement table is written by model/agreement.py from a sign-off run.
