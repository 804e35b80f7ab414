class CharFailure(Exception):
    pass
