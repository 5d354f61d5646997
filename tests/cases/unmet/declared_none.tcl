# an unmet list that declares nothing
