grep -q uxstackrx tests/cases/faults/target.txt
